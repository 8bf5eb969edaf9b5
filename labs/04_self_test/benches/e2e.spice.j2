* Lab 4 bench, end to end at transistor level ({{ corner.name }}): the RF source to the ADC's code
* in one deck. The LNA under test, the generator (Lab 1, {{ views.gen }}), the two detectors (Lab 2,
* {{ views.det }}), the attenuator and the interface ({{ views.st }}), and the SAR ADC (Lab 3; its logic
* {% if logic_view == "transistor" %}as sky130_fd_sc_hd cells{% else %}as the cells' XSPICE twin (Lab 3's adc.equiv: the same codes){% endif %}). One reading of the self-test: channel {{ channel }}, gain {{ gain }},
* stimulus {{ stim }}: auto-zero with RF off until {{ '%g' % (t_az * 1e9) }} / {{ '%g' % (t_az2 * 1e9) }} ns, conversion 0 samples
* the zero at {{ '%g' % (t0 * 1e9) }} ns, RF on from {{ '%g' % (t_rf * 1e9) }} ns, conversion 1 samples
* the reading at {{ '%g' % ((t0 + 1e-6) * 1e9) }} ns, RF off one period later.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options {{ options }}
.include "{{ lna }}"
.include "{{ gen }}"
.include "{{ det }}"
.include "{{ st }}"
.include "{{ adc }}"
{% if logic_view == "transistor" %}
.include "{{ cells }}"
{% endif %}
.include "{{ logic }}"
.param cc={{ b.cc }} lg={{ b.lg }} ls={{ b.ls }} ld={{ b.ld }} cd={{ b.cd }} co={{ b.co }}
* ---- Force: supplies (the ADC's digital supply separate, clean), bias currents
VDD vdd 0 {vdd}
VDVDD dvdd 0 {vdd}
IRL vdd irl {{ b.iref }}
IRG vdd irg {{ iref_gen }}
IBM vdd ibm {{ ibias }}
IBO vdd ibo {{ ibias }}
IBA iba 0 {{ ibias_amp }}
* the ADC's references (the chip's reference buffer: the same at every corner)
VREF vref 0 {{ vref }}
VCM vcm 0 {{ vcm }}
* the stimulus: the port's test tone (EMF {{ port_amp }} V) or vtest ({{ vt_amp }} V), on from t_rf; a
* second tone of opposite sign, a whole number of periods later, turns it off
VS src 0 DC 0 SIN(0 {{ port_amp }} {{ f0 }} {{ t_rf }})
VS2 src2 src DC 0 SIN(0 {{ -port_amp }} {{ f0 }} {{ t_off }})
RS src2 p1 50
VT vt0 0 DC 0 SIN(0 {{ vt_amp }} {{ f0 }} {{ t_rf }})
VT2 vt vt0 DC 0 SIN(0 {{ -vt_amp }} {{ f0 }} {{ t_off }})
* the test controller's logic (ideal, bench only)
{% for name, pts in pwl.items() %}
V{{ name }} {{ name }} 0 PWL({% for t, v in pts %}{{ '%.6g' % t }} {{ '%.7g' % v }} {% endfor %})
{% endfor %}
* the ADC's clock (10 MHz) and reset: the first rising edge, at t0 - tclk, starts conversion 0
VCLK clk 0 PULSE(0 {vdd} {{ t0 - tclk }} 0.2n 0.2n {{ tclk / 2 - 0.2e-9 }} {{ tclk }})
VRST rstn 0 PWL(0 0 {{ t0 - tclk * 5 / 4 }} 0 {{ t0 - tclk * 5 / 4 + 1e-9 }} {vdd})
* ---- Board
CCB p1 pg {cc}
LGB pg g {lg}
LSB s 0 {ls}
LDB vdd out {ld}
CDB out 0 {cd}
COB out p2 {co}
RLB p2 0 50
* ---- the chain
XLNA g s out vdd 0 irl lna_cut
XGEN vt g m vdd 0 irg current_generator
XATT out a 0 st_att
XDM m om rm vdd 0 ibm power_detector
XDO a oo ro vdd 0 ibo power_detector
XAMP om oo sm so az1 az2 t1 t4 t16 vin vdd 0 iba st_amp
XADC vin vref vcm clk rstn d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd 0 dvdd 0 sar_adc
.control
option numdgt=7
save v(vin) v(om) v(oo) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran {{ tstep }} {{ tstop }}
{% for j in range(2) %}
{% set te = t0 + (10 * j + 8.5) * tclk %}
{% for k in range(8) %}
meas tran d{{ k }}_{{ j }} find v(d{{ k }}) at={{ '%.7g' % te }}
{% endfor %}
echo "@@ code_{{ j }} $&d0_{{ j }} $&d1_{{ j }} $&d2_{{ j }} $&d3_{{ j }} $&d4_{{ j }} $&d5_{{ j }} $&d6_{{ j }} $&d7_{{ j }}"
meas tran vin_{{ j }} find v(vin) at={{ '%.7g' % (t0 + 10 * j * tclk - 0.5e-9) }}
meas tran vo_{{ j }} find v(oo) at={{ '%.7g' % (t0 + 10 * j * tclk - 0.5e-9) }}
meas tran vm_{{ j }} find v(om) at={{ '%.7g' % (t0 + 10 * j * tclk - 0.5e-9) }}
echo "@@ analog_{{ j }} $&vin_{{ j }} $&vm_{{ j }} $&vo_{{ j }}"
{% endfor %}
.endc
.end
