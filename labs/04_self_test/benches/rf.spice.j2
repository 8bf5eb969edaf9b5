* Lab 4 bench, RF part: the LNA under test with the self-test's RF blocks at one corner
* ({{ corner.name }}{% if seeds %}, {{ seeds | length }} Monte Carlo seeds{% endif %}).
*   port  the LNA's input port: a 50 Ohm source of EMF amplitude A (the receiver's test tone:
*         the transceiver's loopback through a programmable attenuator), off while the
*         current is injected
*   XGEN  the test-current generator (Lab 1, {{ views.gen }}) on the gate, driven by vtest
*   XDM   power detector (Lab 2, {{ views.det }}) on the generator's measurement node m
*   XDO   power detector on the LNA's output through the attenuator st_att ({{ views.st }})
* Each step is a transient from the RF-off operating point; a detector's reading is the mean
* of its out pin over the last window (a whole number of RF periods); the window before it
* shows whether it settled. The DC step measures R1 (through pin m) as the ATE does.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.options {{ options }}
* ---- Include: the LNA (Lab 0), the generator (Lab 1), the detector (Lab 2), the self-test block
.include "{{ lna }}"
.include "{{ gen }}"
.include "{{ det }}"
.include "{{ st }}"
* ---- Parameters: the LNA's board (ideal, bench only, labs/00_lna_cut/reference/offchip.spice)
.param cc={{ b.cc }} lg={{ b.lg }} ls={{ b.ls }} ld={{ b.ld }} cd={{ b.cd }} co={{ b.co }}
* ---- Force: supply; reference currents from the chip's bias generator (ideal, bench only)
VDD vdd 0 {vdd}
IRL vdd irl {{ b.iref }}
IRG vdd irg {{ iref_gen }}
IBM vdd ibm {{ ibias }}
IBO vdd ibo {{ ibias }}
* the receiver's test tone at the input port (50 Ohm source; EMF amplitude set per step)
VS src 0 DC 0 AC 1 SIN(0 0 {{ f0 }})
RS src p1 50
* the on-chip RF voltage on the generator's input (vtest, set per step)
VT vt 0 DC 0 SIN(0 0 {{ f0 }})
* R1 measured at DC through pin m before the self-test (the ATE's force-current, measure-voltage)
IRM 0 m DC 0
* ---- Board: coupling cap, gate and source inductors, drain tank, output coupling, 50 Ohm load
CCB p1 pg {cc}
LGB pg g {lg}
LSB s 0 {ls}
LDB vdd out {ld}
CDB out 0 {cd}
COB out p2 {co}
RLB p2 0 50 noisy=0
* ---- DUT: LNA, generator on its gate, attenuator, two detectors
XLNA g s out vdd 0 irl lna_cut
XGEN vt g m vdd 0 irg current_generator
XATT out a 0 st_att
XDM m om rm vdd 0 ibm power_detector
XDO a oo ro vdd 0 ibo power_detector
.control
option numdgt=7
{% if seeds %}
foreach seed {{ seeds | join(" ") }}
  setseed $seed
  reset
  echo "@@ seed $seed"
{% endif %}
{% if s21 %}
ac lin 1 {{ f0 }} {{ f0 }}
let s21 = db(2*v(p2))
echo "@@ s21_db $&s21"
{% endif %}
dc IRM 0 10u 10u
let r1 = (v(m)[1] - v(m)[0]) / 10u
echo "@@ r1 $&r1"
op
echo "@@ off $&v(om) $&v(oo)"
{% for name, vt, vs in steps %}
alter @VT[sin] = [ 0 {{ vt }} {{ f0 }} ]
alter @VS[sin] = [ 0 {{ vs }} {{ f0 }} ]
tran {{ tstep }} {{ tstop }}
meas tran ma avg v(om) from={{ tstop - 2 * window }} to={{ tstop - window }}
meas tran mb avg v(om) from={{ tstop - window }} to={{ tstop }}
meas tran oa avg v(oo) from={{ tstop - 2 * window }} to={{ tstop - window }}
meas tran ob avg v(oo) from={{ tstop - window }} to={{ tstop }}
echo "@@ step_{{ name }} $&ma $&mb $&oa $&ob"
{% if probe %}
{% for n in ["p2", "m", "out"] %}
let pc{{ n }} = v({{ n }}) * cos(2*pi*{{ f0 }}*time)
let ps{{ n }} = v({{ n }}) * sin(2*pi*{{ f0 }}*time)
meas tran ic{{ n }} integ pc{{ n }} from={{ tstop - window }} to={{ tstop }}
meas tran is{{ n }} integ ps{{ n }} from={{ tstop - window }} to={{ tstop }}
let a{{ n }} = 2 / {{ window }} * sqrt(ic{{ n }}^2 + is{{ n }}^2)
{% endfor %}
echo "@@ amp_{{ name }} $&ap2 $&am $&aout"
{% endif %}
destroy all
{% endfor %}
alter @VT[sin] = [ 0 0 {{ f0 }} ]
alter @VS[sin] = [ 0 0 {{ f0 }} ]
{% if seeds %}
end
{% endif %}
.endc
.end
