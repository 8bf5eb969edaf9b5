* A relaxation loop with an ideal comparator: no transient solution exists.
B1 x 0 V = v(out) < 0.9 ? 1.8 : 0
R1 x out 1
C1 out 0 1f
B2 y 0 I = v(out)*v(out)*v(out)*1e9
R2 y 0 1
.control
tran 1p 10n
meas tran vend find v(out) at=10n
echo "@@ vend $&vend"
.endc
.end
