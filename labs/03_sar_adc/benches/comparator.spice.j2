* Lab 3 bench: the comparator alone, one corner (one ngspice session).
*   A  decision time: clock edge (50 %) to the latched output q (50 %), inputs vcm +- dv,
*      for each overdrive in `overdrives` (V), both directions; integration time t_int
*      (clock edge until the first latch node falls to vdd - 0.45 V, input 0.1 LSB)
*   B  kickback onto the DAC top plate: the design's sar_analog (array, bottom-plate drivers,
*      switch, comparator) with the logic's signals from bench sources: vin = vcm + 1 LSB is
*      sampled with the register at 0x80, held, and the comparator fires once (falling clock
*      edge); top before the edge, its extremes during the evaluation, and after the reset
*   C  input-referred noise: clock held in evaluation, inputs at vcm, the integrating nodes
*      xp, xn clamped at vdd/2 by bench sources: the noise current difference / gm
{% import "common.j2" as c %}
{{ c.header(lib, corner) }}
* ---- Include: the design ({{ view }})
.include "{{ dut }}"
* ---- Force: supply, references, clock (period {{ tclk }} s, evaluate while high)
.param vcm={{ vcm }} vref={{ vref }}
VDD avdd 0 {vdd}
VCM vcmn 0 {vcm}
VCK clk 0 PULSE(0 {vdd} {{ tclk / 2 }} 0.2n 0.2n {{ tclk / 2 - 0.2e-9 }} {{ tclk }})
* ---- Circuit A: one comparator per overdrive; each input steps -dv, +dv, -dv on cycles 1, 2, 3
{% for dv in overdrives %}
VA{{ loop.index }} ina{{ loop.index }} 0 PWL(0 {vcm-{{ dv }}} {{ 1.2 * tclk }} {vcm-{{ dv }}} {{ 1.21 * tclk }} {vcm+{{ dv }}} {{ 2.2 * tclk }} {vcm+{{ dv }}} {{ 2.21 * tclk }} {vcm-{{ dv }}})
XA{{ loop.index }} ina{{ loop.index }} vcmn clk qa{{ loop.index }} avdd 0 sar_comp
CA{{ loop.index }} qa{{ loop.index }} 0 {{ cload }}
{% endfor %}
* ---- Circuit B: kickback onto the top plate; the ADC's clock is high (comparator in reset)
* until 1.5 periods, sampling until 0.3 periods
VREF vref 0 {vref}
VDDB avddb 0 {vdd}
VINB vinb 0 {vcm+{{ lsb }}}
VCKB clkb 0 PWL(0 {vdd} {{ 1.5 * tclk }} {vdd} {{ 1.5 * tclk + 0.2e-9 }} 0 {{ 2 * tclk }} 0 {{ 2 * tclk + 0.2e-9 }} {vdd})
VSMPB smpb 0 PWL(0 {vdd} {{ 0.3 * tclk }} {vdd} {{ 0.3 * tclk + 0.1e-9 }} 0)
VC7 c7b 0 {vdd}
VC0 c0b 0 0
XB vinb vref vcmn clkb smpb c0b c0b c0b c0b c0b c0b c0b c7b qb top avddb 0 sar_analog
* ---- Circuit C: static evaluation, xp/xn clamped; the clamp currents through unit CCVSs
VCKC clkc 0 {vdd}
VDDC avddc 0 {vdd}
VINC inc 0 DC {vcm} AC 1
XC inc vcmn clkc qc avddc 0 sar_comp
VXP xc.xp 0 {vdd/2}
VXN xc.xn 0 {vdd/2}
HXP np 0 VXP 1
HXN nn 0 VXN 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {{ tstep }} {{ 3 * tclk }}
{% for dv in overdrives %}
meas tran tr{{ loop.index }} trig v(clk) val={{ vhalf }} rise=2 targ v(qa{{ loop.index }}) val={{ vhalf }} rise=1 td={{ 1.3 * tclk }}
meas tran tf{{ loop.index }} trig v(clk) val={{ vhalf }} rise=3 targ v(qa{{ loop.index }}) val={{ vhalf }} fall=1 td={{ 2.3 * tclk }}
echo "@@ tdec_{{ loop.index }} {{ dv }} $&tr{{ loop.index }} $&tf{{ loop.index }}"
{% endfor %}
meas tran tint trig v(clk) val={{ vhalf }} rise=2 targ v(xa1.on) val={{ vint }} fall=1 td={{ 1.3 * tclk }}
echo "@@ tint $&tint"
* kickback: inp before the edge, its extreme during the evaluation, after the reset
meas tran vk0 find v(top) at={{ 1.5 * tclk - 0.5e-9 }}
meas tran vkmax max v(top) from={{ 1.5 * tclk }} to={{ 2 * tclk }}
meas tran vkmin min v(top) from={{ 1.5 * tclk }} to={{ 2 * tclk }}
meas tran vk1 find v(top) at={{ 2.5 * tclk - 0.5e-9 }}
echo "@@ kick $&vk0 $&vkmax $&vkmin $&vk1"
* circuit A: {{ overdrives | length }} comparators share VDD: the current of one, per decision
meas tran idd avg i(VDD) from={{ tclk }} to={{ 3 * tclk }}
let idd1 = -idd / {{ overdrives | length }}
echo "@@ idd_comp $&idd1"
op
echo "@@ gm_op $&@m.xc.xm1.msky130_fd_pr__nfet_01v8[gm] $&@m.xc.xm1.msky130_fd_pr__nfet_01v8[vdsat]"
noise v(np,nn) VINC dec 10 {{ fnoise[0] }} {{ fnoise[1] }}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
