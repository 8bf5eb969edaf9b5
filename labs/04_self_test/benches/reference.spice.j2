* Lab 4 bench ({{ corner.name }}), the reference answers: the LNA under test as it sits on the chip (the self-test's
* RF blocks attached, biased and idle: no vtest, no test tone), measured the way Lab 0 measures
* it (labs/00_lna_cut/benches/lna.spice.j2): S21 at {{ f0 }} Hz from AC analysis between 50 Ohm
* ports, and the input P1dB (available source power) from single tones, the fundamental of
* v(p2) by a DFT over {{ nmeas }} whole periods after {{ nsettle }} periods of settling.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
{% if options %}
.options {{ options }}
{% endif %}
* ---- Include: the LNA (Lab 0), the generator (Lab 1, {{ views.gen }}), the detector (Lab 2,
*      {{ views.det }}), the self-test block ({{ views.st }})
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
* the 50 Ohm source at the input port (an RF signal generator: AC 1 V, or a tone of EMF amplitude A)
VS src 0 DC 0 AC 1 SIN(0 0 {{ f0 }})
RS src p1 50
* ---- Board: coupling cap, gate and source inductors, drain tank, output coupling, 50 Ohm load
CCB p1 pg {cc}
LGB pg g {lg}
LSB s 0 {ls}
LDB vdd out {ld}
CDB out 0 {cd}
COB out p2 {co}
RLB p2 0 50 noisy=0
* ---- the same LNA alone on its own board (Lab 0's circuit): S21 without the self-test's blocks
VSB srcb 0 DC 0 AC 1
RSB srcb p1b 50
CCBB p1b pgb {cc}
LGBB pgb gb {lg}
LSBB sb 0 {ls}
LDBB vdd outb {ld}
CDBB outb 0 {cd}
COBB outb p2b {co}
RLBB p2b 0 50 noisy=0
IRLB vdd irlb {{ b.iref }}
XLNAB gb sb outb vdd 0 irlb lna_cut
* ---- DUT: LNA; the generator (vtest grounded), the attenuator and the two detectors idle
XLNA g s out vdd 0 irl lna_cut
XGEN 0 g m vdd 0 irg current_generator
XATT out a 0 st_att
XDM m om rm vdd 0 ibm power_detector
XDO a oo ro vdd 0 ibo power_detector
.control
option numdgt=7
{% if seeds %}
foreach seed {{ seeds | join(" ") }}
  setseed $seed
  reset
{% endif %}
ac lin 1 {{ f0 }} {{ f0 }}
let s21 = db(2*v(p2))
let s21b = db(2*v(p2b))
echo "@@ s21_db $&s21"
echo "@@ s21_bare $&s21b"
alter @VS[acmag] = 0
alter @VSB[acmag] = 0
{% for a in amps %}
alter @VS[sin] = [ 0 {{ a }} {{ f0 }} ]
tran {{ tstep }} {{ tstop }} {{ tstart }}
linearize v(p2)
let vac = v(p2) - mean(v(p2))
let ci = mean(vac * cos(2*pi*{{ f0 }}*time)) * 2
let si = mean(vac * sin(2*pi*{{ f0 }}*time)) * 2
let vo = sqrt(ci^2 + si^2)
echo "@@ vout_{{ loop.index0 }} {{ a }} $&vo"
destroy all
{% endfor %}
alter @VS[acmag] = 1
alter @VSB[acmag] = 1
{% if seeds %}
end
{% endif %}
.endc
.end
