* A divider with figures echoed the way benches report them.
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
V1 a 0 {{ vin }}
R1 a b {{ r1 }}
R2 b 0 {{ r2 }}
.control
op
let vb = v(b)
echo "@@ vb $&vb"
let trio = vector(3)
echo "@@ trio $&trio"
.endc
.end
