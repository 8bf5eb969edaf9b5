* Lab 3 bench: tracking of the sampling switch, one corner. The design's sar_analog with the
* logic's signals from bench sources. Each copy first holds a residue at vcm with the
* register at the previous conversion's code, then the register returns to 0x80 and the
* switch closes on the new input (cases: {% for prev, v in cases %}code {{ prev }} -> {{ v }} V; {% endfor %}all
*  start the top plate about VREF/2 away from the input);
* after one clock period ({{ tclk }} s) the switch opens. The tracking error is the held top plate
* minus that of a twin copy that tracked for {{ tlong }} s (the charge injection, the same in
* both, cancels).
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options method=gear
.include "{{ dut }}"
VREF vref 0 {{ vref }}
VCM vcm 0 {{ vcm }}
VDD avdd 0 {vdd}
* the comparator stays in reset (its clock input high)
VCK clk 0 {vdd}
{% for tr, name in ((tclk, 'short'), (tlong, 'long')) %}
* ---- {{ name }} tracking: sample vcm until 20 ns, hold, then track vin from t1 for {{ tr }} s
VS{{ name }} smp{{ name }} 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 {{ t1 }} 0 {{ t1 + 0.1e-9 }} {vdd} {{ t1 + tr }} {vdd} {{ t1 + tr + 0.1e-9 }} 0)
{% for prev, v in cases %}
{% set n = loop.index %}
{% for b in range(8) %}
{% set x0 = 1 if (prev // 2 ** b) % 2 else 0 %}
{% set x1 = 1 if b == 7 else 0 %}
VR{{ name }}{{ n }}_{{ b }} r{{ name }}{{ n }}_{{ b }} 0 PWL(0 {{ '{vdd}' if x0 else 0 }} {{ t1 }} {{ '{vdd}' if x0 else 0 }} {{ t1 + 0.1e-9 }} {{ '{vdd}' if x1 else 0 }})
{% endfor %}
VI{{ name }}{{ n }} vi{{ name }}{{ n }} 0 PWL(0 {{ vcm }} {{ t1 - 5e-9 }} {{ vcm }} {{ t1 - 4.9e-9 }} {{ v }})
X{{ name }}{{ n }} vi{{ name }}{{ n }} vref vcm clk smp{{ name }} {% for b in range(8) %}r{{ name }}{{ n }}_{{ b }} {% endfor %}cmp{{ name }}{{ n }} top{{ name }}{{ n }} avdd 0 sar_analog
{% endfor %}
{% endfor %}
.control
option numdgt=8
tran {{ tstep }} {{ t1 + tlong + 20e-9 }}
{% for prev, v in cases %}
meas tran a{{ loop.index }} find v(topshort{{ loop.index }}) at={{ t1 + tlong + 10e-9 }}
meas tran b{{ loop.index }} find v(toplong{{ loop.index }}) at={{ t1 + tlong + 10e-9 }}
let e = a{{ loop.index }} - b{{ loop.index }}
echo "@@ track_{{ loop.index0 }} {{ v }} $&e"
{% endfor %}
.endc
.end
