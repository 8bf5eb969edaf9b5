* Lab 1 bench: the test-current generator on the LNA's gate, one corner, one view.
* Three independent circuits share the deck (one ngspice session):
*   A  LNA + generator on its gate (ratio im/itest, gtest, headroom, S-parameters with the
*      generator idle: biased, no RF on its input)
*   B  LNA alone (S-parameters without the generator)
*   C  generator alone (output impedance Zout: 1 A AC into out, input quiet)
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: LNA under test (labs/00_lna_cut) and the generator ({{ view }} view)
.include "{{ lna }}"
.include "{{ dut }}"
* ---- Parameters: LNA board (ideal, bench only) and the generator's reference current
.param cc={{ b.cc }} lg={{ b.lg }} ls={{ b.ls }} ld={{ b.ld }} cd={{ b.cd }} co={{ b.co }}
.param iref_lna={{ b.iref }} iref_gen={{ iref }}
* ---- Force: supplies (the generator has its own, for its current and headroom)
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
VDDC vddc 0 {vdd}
* ---- Circuit A: LNA with the generator on its gate
VSA srca 0 DC 0 AC 0
RSA srca p1a 50
CCA p1a pga {cc}
LGA pga ga {lg}
LSA sa 0 {ls}
LDA vdd outa {ld}
CDA outa 0 {cd}
COA outa p2a {co}
RLA p2a 0 50 noisy=0
IRA vdd irefa {iref_lna}
XLNAA ga sa outa vdd 0 irefa lna_cut
* itest is the current the generator's out pin delivers into the gate (0 V probe)
VIT gout ga DC 0
* vtest: the on-chip RF voltage on the generator's input
VIN vin 0 DC 0 AC 0
IBA vdd iba {iref_gen}
XGENA vin gout ma vddg 0 iba current_generator
* R1 measured at DC through pin m (the test's pre-measurement; zero during the rest)
IRM 0 ma DC 0
* ---- Circuit B: LNA alone
VSB srcb 0 DC 0 AC 0
RSB srcb p1b 50
CCB p1b pgb {cc}
LGB pgb gb {lg}
LSB sb 0 {ls}
LDB vdd outb {ld}
CDB outb 0 {cd}
COB outb p2b {co}
RLB p2b 0 50 noisy=0
IRB vdd irefb {iref_lna}
XLNAB gb sb outb vdd 0 irefb lna_cut
* ---- Circuit C: generator alone, 1 A AC into out; 1 GOhm keeps out's DC level defined
IBC vdd ibc {iref_gen}
XGENC 0 outc mc vddc 0 ibc current_generator
RMC mc 0 1e12
RDC outc 0 1e9
IZ 0 outc DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* -- operating point: generator supply current, its reference included
op
let idd = (-i(VDDC) + {{ iref }}) * 1e3
echo "@@ idd_ma $&idd"
* -- R1 by force-current / measure-voltage at pin m
dc IRM 0 10u 10u
let r1 = (v(ma)[1] - v(ma)[0]) / 10u
echo "@@ r1 $&r1"
set r1val = "$&r1"
* -- S-parameters of the LNA with (A) and without (B) the idle generator; Zout of C
alter @VSA[acmag] = 1
alter @VSB[acmag] = 1
alter @IZ[acmag] = 1
ac lin {{ npts }} {{ fstart }} {{ fstop }}
let s21a = db(2*v(p2a))
let s11a = db(2*v(p1a) - 1)
let s21b = db(2*v(p2b))
let s11b = db(2*v(p1b) - 1)
let zout = mag(v(outc))
let zoutph = ph(v(outc)) * 180 / pi
meas ac s21w find s21a at={{ f0 }}
meas ac s11w find s11a at={{ f0 }}
meas ac s21o find s21b at={{ f0 }}
meas ac s11o find s11b at={{ f0 }}
let ds11 = db((2*v(p1a) - 1) - (2*v(p1b) - 1))
meas ac ds11x find ds11 at={{ f0 }}
echo "@@ ds11_db $&ds11x"
echo "@@ s21_with $&s21w"
echo "@@ s11_with $&s11w"
echo "@@ s21_without $&s21o"
echo "@@ s11_without $&s11o"
wrdata sparam.txt s21a s11a s21b s11b zout zoutph
* -- divider: im = v(m)/R1 and itest into the gate, for 1 V AC on the input
alter @VSA[acmag] = 0
alter @VSB[acmag] = 0
alter @IZ[acmag] = 0
alter @VIN[acmag] = 1
ac lin {{ npts }} {{ fstart }} {{ fstop }}
let im = mag(v(ma)) / $r1val
let itest = mag(i(VIT))
let ratio = im / itest
let gtest = itest * 1e3
let zgph = ph(v(ga) / i(VIT)) * 180 / pi
let zgmag = mag(v(ga) / i(VIT))
meas ac gt find gtest at={{ f0 }}
echo "@@ gtest_ms $&gt"
wrdata divider.txt ratio gtest zgmag zgph
* -- headroom: gtest at {{ f0 }} while the generator's supply drops
{% for d in drops %}
alter @VDDG[dc] = {{ "%.4f" % (corner.vdd - d) }}
ac lin 1 {{ f0 }} {{ f0 }}
let g = mag(i(VIT)) * 1e3
echo "@@ gdrop $&g"
destroy all
{% endfor %}
.endc
.end
