* corpus: a small Lab 0 design with one thing wrong
.param nf1=4
.subckt lna_cut g s out vdd vss iref
XM1 d1 g s vss sky130_fd_pr__nfet_01v8 L=0.15 W={5*nf1} nf={nf1}
XM2 out vdd d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
L1 g s 1n
.ends lna_cut
