* corpus: a small Lab 1 design (one of each kit device) with one thing wrong
.param w=2 l=0.15 n1=2 n2=1 iref=62.5u
.subckt current_generator in out m vdd vss ib
XM1 x in vss vss sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1
XC1 m x sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XR1 m vss vss sky130_fd_pr__res_high_po_0p35 L=2
.ends current_generator
