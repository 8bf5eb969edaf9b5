* A resistor line with a stray token.
V1 a 0 1
R1 a 0 1k 3k 2x
.control
op
echo "@@ va $&v(a)"
.endc
.end
