* corpus: a small Lab 3 design with one thing wrong
.param wu=2.6
.subckt sar_dac top b0 b1 b2 b3 b4 b5 b6 b7 bd
XC0 top b0 sky130_fd_pr__cap_mim_m3_1 W={wu} L={wu} m=1
.ends sar_dac
.subckt sar_analog vin vref vcm clk smp c0 c1 c2 c3 c4 c5 c6 c7 cmp top avdd avss
XCMP top vcm clk cmp avdd avss sar_comp
.ends sar_analog
.subckt sar_adc vin vref vcm clk rstn d0 d1 d2 d3 d4 d5 d6 d7 eoc avdd avss dvdd dvss
XA vin vref vcm clk smp d0 d1 d2 d3 d4 d5 d6 d7 cmp top avdd avss sar_analog
XL clk rstn cmp smp d0 d1 d2 d3 d4 d5 d6 d7 eoc dvdd dvss sar_logic
.ends sar_adc
