* RF power detector: source-follower rectifier with a matched replica (2.1 GHz, SKY130, 1.8 V)
* On chip only kit devices: nfet_01v8, res_high_po, cap_mim_m3_1.
*
*   in --||-- g --[XM1]-- s1 --R2-- out        vdd on both drains
*       CC    |          |C1      |C2          Vdet = V(out) - V(ref)
*             RB        XMS1 sink (CTAT)
*   ib ------+----------[XM2]-- s2 --R2R-- ref (replica: same cell, gate at the bias, no RF)
*   |CB1     RT -- nb2 (sink gates) -- XMD2 -- nb1 -- XMD1 -- vss (diodes in weak inversion)
*
*   XM1 in weak inversion rectifies: its mean source voltage rises by about
*   Vg^2/(4 n^2 Vt) for a gate amplitude Vg (square law) and by Vg/n (peak) at high power.
*   The sinks carry I = (2 Vgs(diode) - Vgs(sink))/RS, a current that falls with temperature
*   and holds the square-law gain 1/(4 n^2 Vt) nearly constant from -40 to 125 C.
*   ib: bias current IBIAS into the pin (from the chip's bias generator).
*
* ---- Sizes (um). Transistors: w is ONE finger's width, nf fingers (SPICE W = w*nf).
*      Resistors: length of res_high_po_0p35 (RT, RB, R2) and _1p41 (RS). MiM: side of a square.
.param wcc=14 lrb=23
.param wf=8 nf=4 lf=0.15
.param ws=2 ls=4 lrs=10
.param wc1=13 wc2=13 lr2=45
.param lrt=40 wd=10 nfd=4 ld=0.5 wcb=10
* ---- Bias: current into ib (ideal, bench only; the same at every corner)
.param ibias=2u
.subckt power_detector in out ref vdd vss ib
* bias: RT and two stacked diodes set the sinks' gate voltage nb2; CB1, CB2 decouple
XRT ib nb2 vss sky130_fd_pr__res_high_po_0p35 L={lrt}
XMD2 nb2 nb2 nb1 vss sky130_fd_pr__nfet_01v8 W={wd*nfd} L={ld} nf={nfd}
XMD1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W={wd*nfd} L={ld} nf={nfd}
XCB1 ib vss sky130_fd_pr__cap_mim_m3_1 W={wcb} L={wcb} m=1
XCB2 nb2 vss sky130_fd_pr__cap_mim_m3_1 W={wcb} L={wcb} m=1
* RF input: coupling cap (top plate on in), gate bias resistor from ib
XCC in g sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc} m=1
XRB ib g vss sky130_fd_pr__res_high_po_0p35 L={lrb}
* detector: rectifying follower, degenerated sink, two-pole RC filter
XM1 vdd g s1 vss sky130_fd_pr__nfet_01v8 W={wf*nf} L={lf} nf={nf}
XMS1 s1 nb2 rs1 vss sky130_fd_pr__nfet_01v8 W={ws} L={ls} nf=1
XRS1 rs1 vss vss sky130_fd_pr__res_high_po_1p41 L={lrs}
XC1 s1 vss sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} m=1
XR2 s1 out vss sky130_fd_pr__res_high_po_0p35 L={lr2}
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W={wc2} L={wc2} m=1
* replica: the same cell with its gate at the bias and no RF
XM2 vdd ib s2 vss sky130_fd_pr__nfet_01v8 W={wf*nf} L={lf} nf={nf}
XMS2 s2 nb2 rs2 vss sky130_fd_pr__nfet_01v8 W={ws} L={ls} nf=1
XRS2 rs2 vss vss sky130_fd_pr__res_high_po_1p41 L={lrs}
XC1R s2 vss sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} m=1
XR2R s2 ref vss sky130_fd_pr__res_high_po_0p35 L={lr2}
XC2R ref vss sky130_fd_pr__cap_mim_m3_1 W={wc2} L={wc2} m=1
.ends power_detector
