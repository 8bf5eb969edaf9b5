* Lab 4 bench, the interface alone ({{ views.st }}) at {{ corner.name }}: the readings of one test,
* one window of {{ '%g' % (window * 1e9) }} ns each. Ideal sources stand for the two detectors' inner
* levels (their settled RF-off and RF-on outputs from the RF bench, {{ '%g' % (ramp * 1e9) }} ns ramps),
* behind their output filters (Lab 2's R2 and C2: {{ '%.3g' % (det_filter[0] / 1e3) }} kOhm, {{ '%.3g' % (det_filter[1] * 1e15) }} fF,
* bench elements), and for the test controller's logic (mux, gain, auto-zero). A window starts
* with the new gain and channel and az1 high and the previous reading's RF on; RF turns off
* {{ '%g' % (t_rfoff * 1e9) }} ns later, az2 rises {{ '%g' % (t_az2on * 1e9) }} ns later. The readings run in the test's order (rising gain).
* In each window: auto-zero until {{ '%g' % (t_az * 1e9) }} ns (the second stage {{ '%g' % (t_az2 * 1e9) }} ns), the zero reading's sampling
* instant at {{ '%g' % (t_zero * 1e9) }} ns, RF on at {{ '%g' % (t_rf * 1e9) }} ns, the reading's sampling
* instant at {{ '%g' % (t_read * 1e9) }} ns (the SAR ADC's sampling edges, 1 us apart).
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options {{ options }}
.include "{{ st }}"
* the chip's supply (ideal, bench only)
VDD vdd 0 {vdd}
* the interface's bias current, drawn out of ib by the chip's bias generator (ideal, bench only)
IB ib 0 {{ ibias }}
{% for name, pts in pwl.items() %}
V{{ name }} {{ name }} 0 PWL({% for t, v in pts %}{{ '%.6g' % t }} {{ '%.7g' % v }} {% endfor %})
{% endfor %}
* the detectors' output filters (R2, C2 of Lab 2's detector, nominal; bench elements)
R2M dm inm {{ det_filter[0] }}
C2M inm 0 {{ det_filter[1] }}
R2O do ino {{ det_filter[0] }}
C2O ino 0 {{ det_filter[1] }}
XAMP inm ino sm so az1 az2 t1 t4 t16 out vdd 0 ib st_amp
.control
option numdgt=7
tran {{ tstep }} {{ tstop }}
{% if stress %}
* stress: each transistor's terminal differences (gs, gd, ds, gb) and junction forward bias
* (bulk to source and drain), their largest over the whole run
{% for name, kind, d, g, s, b in stress %}
let st_1 = vecmax(abs({{ g }}-{{ s }}))
let st_2 = vecmax(abs({{ g }}-{{ d }}))
let st_3 = vecmax(abs({{ d }}-{{ s }}))
let st_4 = vecmax(abs({{ g }}-{{ b }}))
{% if kind == "n" %}
let st_5 = vecmax({{ b }}-{{ s }})
let st_6 = vecmax({{ b }}-{{ d }})
{% else %}
let st_5 = vecmax({{ s }}-{{ b }})
let st_6 = vecmax({{ d }}-{{ b }})
{% endif %}
echo "@@ stress_{{ name }} $&st_1 $&st_2 $&st_3 $&st_4 $&st_5 $&st_6"
{% endfor %}
{% endif %}
* the readings in the test's order (window k), each echoed under its index in the plan
{% for k in range(nread) %}
meas tran z{{ k }} find v(out) at={{ '%.7g' % (k * window + t_zero) }}
meas tran s{{ k }} find v(out) at={{ '%.7g' % (k * window + t_read) }}
echo "@@ read_{{ labels[k] }} $&z{{ k }} $&s{{ k }}"
{% endfor %}
.endc
.end
