* A student LNA with an unclosed brace on the cascode line (test case: one-line error)
* On chip only kit devices; Lg, Ls, Ld, Cc, Co and IREF are on the board (offchip.spice).
* ---- Sizes (um; W is the total width, fingers of wf)
.param wf=5 nf1=48 nf2=32 cex=14 rbl=16 rll=4
.subckt lna_cut g s out vdd vss iref
* input device and cascode (cascode gate on vdd, decoupled on the board)
XM1 d1 g s vss sky130_fd_pr__nfet_01v8 L=0.15 W={wf*nf1} nf={nf1}
XM2 out vdd d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W={wf*nf2 nf={nf2}
* Cex across gate-source: input Q about 1.1, so Zgate stays near-real over 1.7-2.5 GHz
XCEX g s sky130_fd_pr__cap_mim_m3_1 W={cex} L={cex} m=1
* bias: IREF into a 1:24 mirror diode (same 5 um fingers as M1, same model bin)
XMB iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wf*2} nf=2
XCB iref vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=2
XRB iref g vss sky130_fd_pr__res_high_po_0p35 L={rbl}
* 600 Ohm across the drain tank: lowers the output Q, keeps K > 1 at every corner
XRL1 out vdd vss sky130_fd_pr__res_high_po_1p41 L={rll}
XRL2 out vdd vss sky130_fd_pr__res_high_po_1p41 L={rll}
.ends lna_cut
