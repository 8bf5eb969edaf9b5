* Lab 3 bench: a train of conversions of the whole ADC, one corner, one logic view.
*   logic view: {{ logic }} (transistor: the kit's sky130_fd_sc_hd cells; xspice: the same
*   cells as XSPICE digital models behind bridges)
* Conversion j samples vin[j] (the input steps half-way through conversion j-1); its code is
* on d7..d0 while eoc = 1 (between clock edges 10 j + 8 and 10 j + 9). For each trial i = 0..7 of conversion j the
* top plate is read 0.5 ns before the comparator's clock edge (residue = top - vcm).
* vin: a PWL staircase or a sine (sample j is taken at the rising edge 10 j; the sine's phase
* says where the record starts).
* Supplies: avdd, dvdd DC, or a ripple (avdd) / PWL bounce (dvdd); vref and
* vcm are clean bench sources (the chip's reference buffer); vcm may carry white noise (the
* TRNOISE waveform from a fixed seed) standing for the comparator's input-referred noise.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options method=gear klu{% if trtol %} trtol={{ trtol }}{% endif %}

* ---- Include: the design ({{ view }}) and the SAR logic ({{ logic }})
.include "{{ dut }}"
{% if logic == "transistor" %}
.include "{{ cells }}"
{% endif %}
.include "{{ logic_net }}"
* ---- Force: references, clock ({{ tclk }} s), reset, input, supplies
VREF vref 0 {{ vref }}
{% if noise %}
* vcm with the comparator's input-referred noise: TRNOISE({{ noise.rms }} {{ noise.nt }} 0 0)'s waveform
* drawn from seed {{ noise.seed }} (a PWL: ngspice's TRNOISE cannot be seeded)
VCM vcm 0 PWL({% for t, v in noise.pwl %}{{ '%.6g' % t }} {{ '%.7g' % v }} {% endfor %})
{% else %}
VCM vcm 0 DC {{ vcm }}
{% endif %}

* reset holds the logic in its spare cycle (smp = 0: the bootstrap capacitor charges, the
* comparator, clocked low, decides once so that cmp is a logic level); the clock's first
* rising edge, at t0 - tclk, starts conversion 0 with its sampling cycle; the first
* counted rising edge (the end of sampling) is at t0
VCLK clk 0 PULSE(0 {vdd} {{ t0 - tclk }} 0.2n 0.2n {{ tclk / 2 - 0.2e-9 }} {{ tclk }})
VRST rstn 0 PWL(0 0 {{ t0 - tclk * 5 / 4 }} 0 {{ t0 - tclk * 5 / 4 + 1e-9 }} {vdd})
{% if vin_sine %}
VIN vin 0 SIN({{ vin_sine.vo }} {{ vin_sine.va }} {{ vin_sine.freq }} {{ vin_sine.td }} 0 {{ vin_sine.phase }})
{% else %}
VIN vin 0 PWL({% for t, v in vin_pwl %}{{ '%.6g' % t }} {{ '%.7g' % v }} {% endfor %})
{% endif %}
{% if avdd_src %}
VAVDD avdd 0 {{ avdd_src }}
{% else %}
VAVDD avdd 0 {vdd}
{% endif %}
{% if dvdd_pwl %}
VDVDD dvdd 0 PWL({% for t, v in dvdd_pwl %}{{ '%.6g' % t }} {{ '%.6g' % v }} {% endfor %})
{% else %}
VDVDD dvdd 0 {vdd}
{% endif %}
XADC vin vref vcm clk rstn d0 d1 d2 d3 d4 d5 d6 d7 eoc avdd 0 dvdd 0 sar_adc
.control
option numdgt=7
save v(xadc.top) v(vcm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(VAVDD) i(VDVDD) i(VREF)
tran {{ tstep }} {{ tstop }}
{% for j in range(nconv) %}
{% set te = t0 + (10 * j + 8.5) * tclk %}
{% for k in range(8) %}
meas tran d{{ k }}_{{ j }} find v(d{{ k }}) at={{ '%.6g' % te }}
{% endfor %}
echo "@@ code_{{ j }} $&d0_{{ j }} $&d1_{{ j }} $&d2_{{ j }} $&d3_{{ j }} $&d4_{{ j }} $&d5_{{ j }} $&d6_{{ j }} $&d7_{{ j }}"
{% if residues %}
{% for i in range(8) %}
meas tran r{{ i }}_{{ j }} find v(xadc.top) at={{ '%.7g' % (t0 + (10 * j + i + 0.5) * tclk - 0.5e-9) }}
{% endfor %}
echo "@@ res_{{ j }} $&r0_{{ j }} $&r1_{{ j }} $&r2_{{ j }} $&r3_{{ j }} $&r4_{{ j }} $&r5_{{ j }} $&r6_{{ j }} $&r7_{{ j }}"
{% endif %}
{% endfor %}
{% if supply_current %}
meas tran ia avg i(VAVDD) from={{ t0 + 10 * tclk }} to={{ t0 + 10 * nconv * tclk }}
meas tran id avg i(VDVDD) from={{ t0 + 10 * tclk }} to={{ t0 + 10 * nconv * tclk }}
meas tran ir avg i(VREF) from={{ t0 + 10 * tclk }} to={{ t0 + 10 * nconv * tclk }}
echo "@@ current $&ia $&id $&ir"
{% endif %}
.endc
.end
