* One of each device the project uses, for the kit-loading equality test: an operating point,
* and with seeds one mismatch draw per seed (setseed + reset), every figure printed at 15 digits.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
.include "{{ cells }}"
VDD vdd 0 {vdd}
VG g 0 0.9
XN vdd g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XP 0 g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
RB vdd r 10k
XR r 0 0 sky130_fd_pr__res_high_po W=0.35 L=3.5
XC vdd 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XI g 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
.control
set numdgt=15
{% call c.samples(seeds) %}
  op
  let idn = @m.xn.msky130_fd_pr__nfet_01v8[id]
  print idn
  let vthn = @m.xn.msky130_fd_pr__nfet_01v8[vth]
  print vthn
  let idp = @m.xp.msky130_fd_pr__pfet_01v8[id]
  print idp
  let vthp = @m.xp.msky130_fd_pr__pfet_01v8[vth]
  print vthp
  let vr = v(r)
  print vr
  let cmim = @c.xc.c1[capacitance]
  print cmim
  let vy = v(y)
  print vy
  let idd = i(vdd)
  print idd
  echo "@@ idn $&idn"
{% endcall %}
.endc
.end
