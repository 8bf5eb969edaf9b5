* A transient far too long for its time-out.
V1 a 0 SIN(0 1 1e9)
R1 a b 1k
C1 b 0 1p
.control
tran 1f 1m
echo "@@ done 1"
.endc
.end
