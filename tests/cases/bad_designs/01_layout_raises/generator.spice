* RF test-current generator with a matched-capacitor current divider (2007 thesis, Fig. 44)
* SKY130, 1.8 V. On chip only kit devices: nfet_01v8, res_high_po, cap_mim_m3_1.
*
*   in  --||-- ga --[Ma]-- x --+-- C1 (n1 units) -- m -- R1 -- vss      im = v(m)/R1
*         CIN   |          |   +-- C2 (n2 units) -- out --> LNA gate   itest
*        ib -- RB   R2 to vdd
*   ib: reference current IREF (from the chip's bias generator) into the diode XMB;
*   XMA mirrors it (nfa:nfb) and turns v(in) into a current; x drives the divider.
*   Ideal im/itest = C1/C2 = n1/n2 (equal unit capacitors, one instance per unit).
*
* ---- Sizes (um; W total width of fingers of wfa; L of the resistors; MiM unit wu x lu)
.param wu=3 lu=3 n1=2 n2=1
.param wfa=2.5 nfa=8 nfb=1 la=0.15
.param lr1=1 lr2=6.6 lrb=3 wcin=8
* ---- Bias: reference current into ib (ideal, bench only; the same at every corner)
.param iref=62.5u
.subckt current_generator in out m vdd vss ib
* bias diode and the RF isolating resistor to the gate of Ma
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L={la} W={wfa*nfb} nf={nfb}
XRB ib ga vss sky130_fd_pr__res_high_po_0p35 L={lrb}
* input coupling (top plate on ga, bottom plate on in)
XCIN ga in sky130_fd_pr__cap_mim_m3_1 W={wcin} L={wcin} m=1
* V-to-I transistor and its load
XMA x ga vss vss sky130_fd_pr__nfet_01v8 L={la} W={wfa*nfa} nf={nfa}
XR2 vdd x vss sky130_fd_pr__res_high_po_1p41 L={lr2}
* divider: bottom plates (metal3) on x, top plates on m and out; one instance per unit
XC1A m x sky130_fd_pr__cap_mim_m3_1 W={wu} L={lu} m=1
XC1B m x sky130_fd_pr__cap_mim_m3_1 W={wu} L={lu} m=1
XC2 out x sky130_fd_pr__cap_mim_m3_1 W={wu} L={lu} m=1
* measurement resistor (im = v(m)/R1; R1 is measured at DC before the test)
XR1 m vss vss sky130_fd_pr__res_high_po_5p73 L={lr1}
.ends current_generator
