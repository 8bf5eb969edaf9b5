* Schematic of the layout test cell probe.tcl
.subckt probe G VSS VDD OUT D VSUB
XM1 D G VSS VSUB sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2
XR1 VDD D VSUB sky130_fd_pr__res_high_po_0p35 L=3.5
XC1 OUT D sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
