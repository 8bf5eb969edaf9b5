* LNA under test at one corner: S11/S21 (AC), Zgate, NF (.noise) and input P1dB (transient)
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- DUT: the on-chip LNA (schematic or extracted view)
.include "{{ dut }}"
* ---- Parameters: off-chip board, ideal (bench only)
.param cc={{ p.cc }} lg={{ p.lg }} ls={{ p.ls }} ld={{ p.ld }} cd={{ p.cd }} co={{ p.co }}
.param fo={{ f0 }}
* ---- Force: supply, reference current, 50 Ohm source port with AC and RF tone
VDD vdd 0 {vdd}
IREF vdd iref {{ p.iref }}
VS src 0 DC 0 AC 1 SIN(0 1m {fo})
RS src p1 50
* current injection at the gate, for Zgate (off unless altered)
IG 0 g DC 0 AC 0
* ---- Board: coupling cap, gate and source inductors, drain tank, output coupling, 50 Ohm load
CC p1 pg {cc}
LG pg g {lg}
LS s 0 {ls}
LD vdd out {ld}
CD out 0 {cd}
CO out p2 {co}
RL p2 0 50 noisy=0
* ---- DUT instance
XDUT g s out vdd 0 iref lna_cut
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* -- operating point: supply power includes the reference current
op
let pdc = {{ corner.vdd }} * (-i(VDD) + {{ p.iref }}) * 1e3
echo "@@ power_mw $&pdc"
* -- S-parameters from 50 Ohm ports
ac lin {{ nf_points }} {{ fstart }} {{ fstop }}
let s21 = 2*v(p2)
let s11 = 2*v(p1) - 1
meas ac s21db find vdb(s21) at={{ f0 }}
meas ac s11db find vdb(s11) at={{ f0 }}
echo "@@ s21_db $&s21db"
echo "@@ s11_db $&s11db"
let s21db_v = vdb(s21)
let s11db_v = vdb(s11)
wrdata sparam.txt s21db_v s11db_v
* -- Zgate: 1 A AC injected at the gate, source quiet
alter @vs[acmag] = 0
alter @ig[acmag] = 1
ac lin {{ nf_points }} {{ fstart }} {{ fstop }}
let zmag = mag(v(g))
let zph = ph(v(g)) * 180 / pi
meas ac zg find zmag at={{ f0 }}
echo "@@ zgate $&zg"
wrdata zgate.txt zmag zph
alter @ig[acmag] = 0
alter @vs[acmag] = 1
* -- noise figure: input-referred noise against the source resistor's 4kTR
noise v(p2) vs lin {{ nf_points }} {{ fstart }} {{ fstop }}
setplot previous
let nf_v = 10*log10(inoise_spectrum^2 / (4 * 1.380649e-23 * {{ corner.temp + 273.15 }} * 50))
let nfdb = nf_v[{{ i0 }}]
echo "@@ nf_db $&nfdb"
wrdata nf.txt nf_v
* -- P1dB: one tone at f0, amplitude swept; fundamental from whole periods at the end
{% for a in amps %}
alter @vs[sin] = [ 0 {{ a }} {{ f0 }} ]
tran {{ tstep }} {{ tstop }} {{ tstart }}
linearize v(p2)
let ci = mean(v(p2) * cos(2*pi*{{ f0 }}*time)) * 2
let si = mean(v(p2) * sin(2*pi*{{ f0 }}*time)) * 2
let vo = sqrt(ci^2 + si^2)
echo "@@ vout_amp $&vo"
destroy all
{% endfor %}
.endc
.end
