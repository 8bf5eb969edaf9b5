* corpus: a small Lab 2 design with one thing wrong
.param wf=8
.subckt power_detector in out ref vdd vss ib
XM1 vdd g s1 vss sky130_fd_pr__nfet_01v8 W={wf} L=0.15 nf=1
XCC g in sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
I1 vdd s1 10u
.ends power_detector
