* 8-bit 1 MS/s SAR ADC (Lab 3, your design). SKY130, 1.8 V.
* On chip only kit devices: nfet_01v8, pfet_01v8, cap_mim_m3_1; the SAR logic is the
* sky130_fd_sc_hd netlist labs/03_sar_adc/logic/sar_logic.spice (Verilog -> Yosys), which
* the benches include (or its XSPICE model, where a bench says so).
*
* Architecture (README.md): top-plate sampling onto a binary array of 255 + 1 (dummy) unit
* MiM capacitors; the bottom plates are driven between VREF and AVSS by inverters that take
* the trial code from the logic (bottom plate of bit k at VREF when code bit k is 0); the
* top plate is compared with VCM by a StrongARM comparator followed by an SR latch.
*   sampling (1 cycle): top plate tracks vin through the bootstrapped switch, trial code 0x80
*   bit k (8 cycles):   the comparator fires on the falling clock edge; the logic stores
*                       the decision on the next rising edge and sets the next trial bit
*   spare (1 cycle):    eoc = 1: d7..d0 (the logic's code register) hold the result
* Transition k: vin = k VREF/256 (ideal, no half-LSB offset).
*
* ---- Sizes (um). MiM unit wu x wu; comparator: tail W/L, input pair W/L, latch n/p widths
* ---- and their length, reset pfets; sampling switch n/p width and length; bottom-plate driver
* ---- widths of the MSB (the others scaled by the bit weight, 0.42 um at least)
* ---- Size the ones marked ? (README.md, "Your job"); the others are given.
.param wu=?
.param wtail=? ltail=0.15 win=? lin=? wln=? wlp=? llat=? wrst=1
.param wsn=? lsw=0.15 wcb=?
.param wdn=16 wdp=32

* ---------------------------------------------------------------- capacitor array
* top: common top plate (m4, c0); b0..b7 bottom plates (m3, c1); bd: dummy unit.
* A capacitor of N units is m=N copies with mult=N: the kit draws its mismatch once with
* sigma/sqrt(N), i.e. as N independent units summed.
.subckt sar_dac top b0 b1 b2 b3 b4 b5 b6 b7 bd
XCD top bd sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=1 mult=1
XC0 top b0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=1 mult=1
XC1 top b1 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=2 mult=2
XC2 top b2 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=4 mult=4
XC3 top b3 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=8 mult=8
XC4 top b4 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=16 mult=16
XC5 top b5 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=32 mult=32
XC6 top b6 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=64 mult=64
XC7 top b7 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=128 mult=128
.ends sar_dac

* ---------------------------------------------------------------- StrongARM comparator
* clk high: evaluate; clk low: reset (all four internal nodes to avdd).
* q = 1 when inp > inn; q holds through the reset phase (NOR SR latch behind buffers).
.subckt sar_comp inp inn clk q avdd avss
XM0 tail clk avss avss sky130_fd_pr__nfet_01v8 W={wtail} L={ltail}
XM1 xp inp tail avss sky130_fd_pr__nfet_01v8 W={win} L={lin}
XM2 xn inn tail avss sky130_fd_pr__nfet_01v8 W={win} L={lin}
XM3 on op xp avss sky130_fd_pr__nfet_01v8 W={wln} L={llat}
XM4 op on xn avss sky130_fd_pr__nfet_01v8 W={wln} L={llat}
XM5 on op avdd avdd sky130_fd_pr__pfet_01v8 W={wlp} L={llat}
XM6 op on avdd avdd sky130_fd_pr__pfet_01v8 W={wlp} L={llat}
XM7 on clk avdd avdd sky130_fd_pr__pfet_01v8 W={wrst} L=0.15
XM8 op clk avdd avdd sky130_fd_pr__pfet_01v8 W={wrst} L=0.15
XM9 xp clk avdd avdd sky130_fd_pr__pfet_01v8 W={wrst} L=0.15
XM10 xn clk avdd avdd sky130_fd_pr__pfet_01v8 W={wrst} L=0.15
* buffers (equal loads on op and on): s = 1 when on falls (inp > inn), r = 1 when op falls
XB1N s on avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB1P s on avdd avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB2N r op avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB2P r op avdd avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* NOR SR latch: q = NOR(r, qb), qb = NOR(s, q)
XL1N1 q r avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XL1N2 q qb avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XL1P1 l1 r avdd avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XL1P2 q qb l1 avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XL2N1 qb s avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XL2N2 qb q avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XL2P1 l2 s avdd avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XL2P2 qb q l2 avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends sar_comp

* ---------------------------------------------------------------- analog front end
* vin -> bootstrapped nfet switch -> top (sampling while smp = 1); bottom-plate drivers between
* vref and avss (inverters: bottom plate of bit k at vref while c_k = 0; the dummy at vref);
* the comparator evaluates while clk is low (clkc = nor(clk, smp)); cmp to the logic.
* The comparator and its clock inverter run on avdd/avss, the switch's bootstrap on vref:
* the digital supply reaches the analog part only through the logic levels of smp, c0..c7, cmp.
.subckt sar_analog vin vref vcm clk smp c0 c1 c2 c3 c4 c5 c6 c7 cmp top avdd avss
* bootstrapped sampling switch (Abo and Gray): during hold the capacitor CB (m4 top plate
* on bt, m3 bottom on bb) charges to vref and the switch's gate g is at avss; while smp = 1 CB
* sits between vin and g, so the switch sees vgs ~ vref whatever vin is. Every device keeps
* its terminal differences within vref. pfets' n-wells on bt (the highest node).
XSN vin g top avss sky130_fd_pr__nfet_01v8 W={wsn} L={lsw}
XCB bt bb sky130_fd_pr__cap_mim_m3_1 W={wcb} L={wcb} m=1 mult=1
XB1 bb smpb avss avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB2 bt g vref bt sky130_fd_pr__pfet_01v8 W=1 L=0.15
XB3 g gp bt bt sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB4 gp g bt bt sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XB5 gp smp bb avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB6 gp g bb avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB7 bb g vin avss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XB8 g vref gx avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XB9 gx smpb avss avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XG1N smpb smp avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XG1P smpb smp vref vref sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* comparator clock = nor(clk, smp): evaluate while clk is low, except in the sampling cycle.
* (Firing in the sampling cycle would put the comparator's reset transient on the top plate
* just as the switch opens: a sampled error that depends on vin.)
XK1N clkc clk avss avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XK2N clkc smp avss avss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XK1P k1 clk avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XK2P clkc smp k1 avdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XCMP top vcm clkc cmp avdd avss sar_comp
* capacitor array and its bottom-plate drivers (width scaled with the bit weight)
XDAC top b0 b1 b2 b3 b4 b5 b6 b7 vref sar_dac
XD0N b0 c0 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/128)} L=0.15
XD0P b0 c0 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/128)} L=0.15
XD1N b1 c1 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/64)} L=0.15
XD1P b1 c1 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/64)} L=0.15
XD2N b2 c2 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/32)} L=0.15
XD2P b2 c2 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/32)} L=0.15
XD3N b3 c3 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/16)} L=0.15
XD3P b3 c3 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/16)} L=0.15
XD4N b4 c4 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/8)} L=0.15
XD4P b4 c4 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/8)} L=0.15
XD5N b5 c5 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/4)} L=0.15
XD5P b5 c5 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/4)} L=0.15
XD6N b6 c6 avss avss sky130_fd_pr__nfet_01v8 W={max(0.42, wdn/2)} L=0.15
XD6P b6 c6 vref vref sky130_fd_pr__pfet_01v8 W={max(0.42, wdp/2)} L=0.15
XD7N b7 c7 avss avss sky130_fd_pr__nfet_01v8 W={wdn} L=0.15
XD7P b7 c7 vref vref sky130_fd_pr__pfet_01v8 W={wdp} L=0.15
.ends sar_analog

* ---------------------------------------------------------------- the block
* d7..d0: the SAR register (trial code during a conversion, the result while eoc = 1)
.subckt sar_adc vin vref vcm clk rstn d0 d1 d2 d3 d4 d5 d6 d7 eoc avdd avss dvdd dvss
XA vin vref vcm clk smp d0 d1 d2 d3 d4 d5 d6 d7 cmp top avdd avss sar_analog
XL clk rstn cmp smp d0 d1 d2 d3 d4 d5 d6 d7 eoc dvdd dvss sar_logic
.ends sar_adc
