* Two matched nfets under local mismatch: Vth of each, one sample per seed.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
VD d 0 0.1
VG g 0 0.9
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.control
{% call c.samples(seeds) %}
  op
  let dvt = @m.xm1.msky130_fd_pr__nfet_01v8[vth] - @m.xm2.msky130_fd_pr__nfet_01v8[vth]
  echo "@@ dvt $&dvt"
{% endcall %}
.endc
.end
