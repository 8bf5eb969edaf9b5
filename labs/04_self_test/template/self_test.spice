* Self-test block (Lab 4): the output attenuator and the detector-to-ADC interface (template).
* SKY130, 1.8 V. On chip only kit devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po.
*
* st_att   in --||-- out --||-- vss        capacitive divider from the LNA's output to the
*              CA        CB   (RB to vss)  output detector's pin; RB only sets the DC level
*
* st_amp   inm/ino: the two detectors' out pins (the generator's m node, the attenuated LNA
*          output); sm/so pick one (nfet switches); az1/az2: auto-zero of the two stages (RF
*          off; az2 released after az1, so that A1's release step is stored on CC2 too);
*          t1/t4/t16 pick the first stage's gain; out: to the SAR ADC's vin.
*
*   x --||-- y --[A1 +]   o1 --||-- z --[A2 +]-- out       A1, A2: pmos-input two-stage opamps,
*      CC1   |   [A1 -]--tap  CC2   |   [A2 -]--tap        non-inverting, each with a resistor
*   az1: y -> vb1            az2: z -> vb2                 string to vss: A1 gain 1, 4 or 16,
*   vb1 = 60 mV (240 at t1, 35 at t16), vb2 = 85 mV         A2 gain 4
*   ib: the bias current (10 uA) drawn out of the pin by the chip's bias generator; every
*   current source is a pfet mirrored from the diode on ib
*
*   Auto-zero (az1 = az2 = 1, RF off): y = vb1, z = vb2; CC1 holds the selected detector's RF-off
*   level. Release az1 (A1 settles with its offset and the switch's charge), then az2: CC2 holds
*   A1's output with all of that. Then turn RF on: the detector's
*   output rises by Vdet and out by 4 G1 Vdet (G1 = 1, 4, 16). What is left (A2's offset times
*   4, the switches' charge) is a constant the tester's zero reading (RF off, after az) removes.
*
* ---- Sizes: replace every '?' (um). MiM: side of a square. Transistors: W (total) / L, nf
*      fingers. Resistors: L of res_high_po_0p35. The handout's hand analysis gives a first set.
* attenuator
.param wca=? wcb=? lrb=?
* coupling, Miller and decoupling MiMs
.param wcc=? wcm1=? wcm2=? wdec=?
* resistors (L, um): A1's string (taps at 1/4 and 1/16 with the heads), A2's (1/4), vb1 (top,
* bottom), vb2
.param lr1a=? lr1b=? lr1c=? lr2a=? lr2b=? lrv1t=? lrv1b=? lrv2=?
* bias: the pfet diode on ib (10 uA)
.param wpb=? lb=1
* vb1's second source at gain t1 (total W, um)
.param wv1b=?
* A1 / A2 (pmos input): pair, nfet mirror load, pfet tail, nfet second stage, its pfet load
* (W is the total width, nf its fingers)
.param w1p=? l1p=0.5 nf1p=? w1n=? l1n=0.5 w1t=? nf1t=? w1s=? l1s=0.5 nf1s=? w1l=? nf1l=?
.param w2p=? l2p=0.5 nf2p=? w2n=? l2n=0.5 w2t=? nf2t=? w2s=? l2s=0.5 nf2s=? w2l=? nf2l=?
* switches
.param wsw=? lsw=0.5
.subckt st_att in out vss
XCA in out sky130_fd_pr__cap_mim_m3_1 W={wca} L={wca} m=1
XCB out vss sky130_fd_pr__cap_mim_m3_1 W={wcb} L={wcb} m=1
XRB out vss vss sky130_fd_pr__res_high_po_0p35 L={lrb}
.ends st_att

.subckt st_amp inm ino sm so az1 az2 t1 t4 t16 out vdd vss ib
* ---- bias: the pfet diode on ib, decoupled to vdd (the output stages' swing must not move it)
XB ib ib vdd vdd sky130_fd_pr__pfet_01v8 W={wpb} L={lb}
XCB vdd ib sky130_fd_pr__cap_mim_m3_1 W={wdec} L={wdec} m=1
* vb1 = 5 uA x RV1 (about 60 mV), vb2 = 5 uA x RV2 (about 85 mV): the levels y and z rest
* at; A1's output rests at G1 vb1, A2's at 4 vb2, clear of its lower rail. vb1 follows the
* gain: at t1 (A1 a follower) a second source, steered into vb1 by t1 (to vss otherwise, so
* that its drain never floats to vdd), lifts it to about 240 mV (at 60 mV A1's nfet output stage
* is in triode, and its follower error changed by 1.3 mV between the zero and a reading); at
* t16 a switch shorts RV1's top part (about 35 mV: A1 rests at 0.56 V, not 0.96 V). A1's
* output then rests at 0.24, 0.24 and 0.56 V: the test raises the gain from one reading to the
* next, and a gain step moves A1's output up by at most 0.35 V (z, floating until az2, follows
* it up); the taps' switches, changing together, leave n1 about 50 mV lower for a moment, and
* az1's release y about 20 mV lower: vb1 keeps both above ground.
* Two separate sources, or CC2 would feed A1's output back into y through a shared node while
* both are reset
XV1 vb1 ib vdd vdd sky130_fd_pr__pfet_01v8 W={wpb/2} L={lb}
XRV1T vb1 v1m vss sky130_fd_pr__res_high_po_0p35 L={lrv1t}
XRV1B v1m vss vss sky130_fd_pr__res_high_po_0p35 L={lrv1b}
XCV1 vb1 vss sky130_fd_pr__cap_mim_m3_1 W={wdec} L={wdec} m=1
XV1B d1b ib vdd vdd sky130_fd_pr__pfet_01v8 W={wv1b} L={lb}
XS1B d1b t1 vb1 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XS4B d1b t4 vss vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XS6B d1b t16 vss vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XS16 vb1 t16 v1m vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XV2 vb2 ib vdd vdd sky130_fd_pr__pfet_01v8 W={wpb/2} L={lb}
XRV2 vb2 vss vss sky130_fd_pr__res_high_po_0p35 L={lrv2}
XCV2 vb2 vss sky130_fd_pr__cap_mim_m3_1 W={wdec} L={wdec} m=1
* ---- input mux and the first coupling capacitor (top plate on the floating y)
XSM inm sm x vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XSO ino so x vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XCC1 y x sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc} m=1
XAZ1 y az1 vb1 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
* ---- A1: non-inverting, - input (n1) switched to a tap of its string
XA1T t1c ib vdd vdd sky130_fd_pr__pfet_01v8 W={w1t} L={lb} nf={nf1t}
XA11 d11 n1 t1c vdd sky130_fd_pr__pfet_01v8 W={w1p} L={l1p} nf={nf1p}
XA12 d12 y t1c vdd sky130_fd_pr__pfet_01v8 W={w1p} L={l1p} nf={nf1p}
XA13 d11 d11 vss vss sky130_fd_pr__nfet_01v8 W={w1n} L={l1n}
XA14 d12 d11 vss vss sky130_fd_pr__nfet_01v8 W={w1n} L={l1n}
XA15 o1 d12 vss vss sky130_fd_pr__nfet_01v8 W={w1s} L={l1s} nf={nf1s}
XA16 o1 ib vdd vdd sky130_fd_pr__pfet_01v8 W={w1l} L={lb} nf={nf1l}
XA1C d12 o1 sky130_fd_pr__cap_mim_m3_1 W={wcm1} L={wcm1} m=1
XR1A o1 t4n vss sky130_fd_pr__res_high_po_0p35 L={lr1a}
XR1B t4n t16n vss sky130_fd_pr__res_high_po_0p35 L={lr1b}
XR1C t16n vss vss sky130_fd_pr__res_high_po_0p35 L={lr1c}
XT1 o1 t1 n1 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XT4 t4n t4 n1 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XT16 t16n t16 n1 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
* ---- second coupling capacitor and A2: non-inverting (3 : 1 string), drives the ADC
XCC2 z o1 sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc} m=1
XAZ2 z az2 vb2 vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw}
XA2T t2c ib vdd vdd sky130_fd_pr__pfet_01v8 W={w2t} L={lb} nf={nf2t}
XA21 d21 n2 t2c vdd sky130_fd_pr__pfet_01v8 W={w2p} L={l2p} nf={nf2p}
XA22 d22 z t2c vdd sky130_fd_pr__pfet_01v8 W={w2p} L={l2p} nf={nf2p}
XA23 d21 d21 vss vss sky130_fd_pr__nfet_01v8 W={w2n} L={l2n}
XA24 d22 d21 vss vss sky130_fd_pr__nfet_01v8 W={w2n} L={l2n}
XA25 out d22 vss vss sky130_fd_pr__nfet_01v8 W={w2s} L={l2s} nf={nf2s}
XA26 out ib vdd vdd sky130_fd_pr__pfet_01v8 W={w2l} L={lb} nf={nf2l}
XA2C d22 out sky130_fd_pr__cap_mim_m3_1 W={wcm2} L={wcm2} m=1
XR2A out n2 vss sky130_fd_pr__res_high_po_0p35 L={lr2a}
XR2B n2 vss vss sky130_fd_pr__res_high_po_0p35 L={lr2b}
.ends st_amp
