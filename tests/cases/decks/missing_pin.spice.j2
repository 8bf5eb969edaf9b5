* Instance with one pin fewer than its subckt.
.subckt divider a b c
R1 a b 1k
R2 b c 1k
.ends
V1 a 0 1
X1 a 0 divider
.control
op
echo "@@ va $&v(a)"
.endc
.end
