* Uses a subckt nobody defines.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
V1 a 0 1
X1 a 0 nosuch_amp
.control
op
echo "@@ va $&v(a)"
.endc
.end
