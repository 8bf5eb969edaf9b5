* The kit alone: one nfet_01v8 and one operating point (the deck the kit-loading issue timed).
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
VD d 0 1.8
VG g 0 0.9
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.control
op
echo "@@ idn $&@m.xm1.msky130_fd_pr__nfet_01v8[id]"
.endc
.end
