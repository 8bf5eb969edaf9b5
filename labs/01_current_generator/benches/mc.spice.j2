* Lab 1 Monte Carlo bench: local mismatch (MiM units, resistors, transistors) at {{ corner.section }},
* {{ seeds | length }} fixed seeds in one ngspice session; im/itest over the band per sample.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: LNA under test (labs/00_lna_cut) and the generator ({{ view }} view)
.include "{{ lna }}"
.include "{{ dut }}"
* ---- Parameters: LNA board (ideal, bench only) and the generator's reference current
.param cc={{ b.cc }} lg={{ b.lg }} ls={{ b.ls }} ld={{ b.ld }} cd={{ b.cd }} co={{ b.co }}
.param iref_lna={{ b.iref }} iref_gen={{ iref }}
* ---- Force: supplies, LNA ports quiet, 1 V AC on the generator's input
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
VSA srca 0 DC 0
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
VIT gout ga DC 0
VIN vin 0 DC 0 AC 1
IBA vdd iba {iref_gen}
XGENA vin gout ma vddg 0 iba current_generator
IRM 0 ma DC 0
.control
option numdgt=7
{% call c.samples(seeds) %}
  dc IRM 0 10u 10u
  let r1 = (v(ma)[1] - v(ma)[0]) / 10u
  set r1val = "$&r1"
  ac lin {{ npts }} {{ fstart }} {{ fstop }}
  let ratio = mag(v(ma)) / $r1val / mag(i(VIT))
  * echo prints 6 digits: report the error from the ideal n1/n2 in ppm
  let err_ppm = (ratio / {{ ideal }} - 1) * 1e6
  echo "@@ ratio_err_ppm $&err_ppm"
  destroy all
{% endcall %}
.endc
.end
