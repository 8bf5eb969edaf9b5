# 03 — 8-bit 1 MS/s SAR ADC

You size and verify the converter that digitises the self-test's DC readings (the power
detector of Lab 2, the current generator's `m` node of Lab 1): a successive-approximation ADC
with a binary MiM capacitor array, a sampling switch, a StrongARM comparator, and SAR logic
built from the kit's standard cells on its own supply. The brief asks for DNL <= 0.5 LSB,
INL <= 1 LSB, ENOB >= 7.3, a code spread <= 1 LSB under digital-supply bounce, PSRR >= 40 dB,
<= 100 uA and <= 0.03 mm2 (the layout comes in Release 3; the area is an estimate now). The
course's goals go further (worst case over corners and mismatch): DNL <= 0.3, INL <= 0.5,
ENOB >= 7.6, PSRR >= 55 dB, <= 40 uA, Walden FoM <= 150 fJ/step. The reference's figures are
at the end.

## The circuit

```
            vref (clean, bench)                                  avdd / avss (analog)
              |                                                  dvdd / dvss (digital)
  c7 --|>o-- b7 --||-- 128 Cu --+
  c6 --|>o-- b6 --||--  64 Cu --+
   ...  (inverters vref/avss)   |                 StrongARM + SR latch
  c0 --|>o-- b0 --||--   1 Cu --+-- top ----------|+                   |
        vref --  bd --||-- 1 Cu (dummy) --+       |   sar_comp   q ----+--> cmp
                                          |  vcm -|-   clkc = nor(clk, smp)
  vin ----[ nfet wsn, gate g ]------------+
             g = vin + ~0.9 vref while smp = 1 (bootstrap: CB wcb x wcb MiM, charged to vref
             in hold), avss otherwise
                                                   sar_logic (sky130_fd_sc_hd, dvdd/dvss):
  clk --+-----------------------------------------> clk   smp, c7..c0 (= d7..d0), eoc
  rstn -+-----------------------------------------> rstn  cmp
```

`.subckt sar_adc vin vref vcm clk rstn d0 .. d7 eoc avdd avss dvdd dvss` in
`reference/sar_adc.spice`, built from `sar_dac` (the array), `sar_comp` (comparator),
`sar_analog` (array, drivers, switch, comparator) and `sar_logic`, the logic of
`logic/sar_logic.v` mapped by Yosys (`logic/synth.ys`, `logic/build.py`) to 41
sky130_fd_sc_hd cells (18 flip-flops, 654 transistors, 582 um2 of cells):
`logic/sar_logic.spice`. Inside the block only kit devices: nfet_01v8, pfet_01v8,
cap_mim_m3_1 and the standard cells. The benches supply everything ideal: avdd, dvdd (with
bounce where asked), the clock (10 MHz), rstn, vin, and the two references `vref` and `vcm`
(clean sources standing for the chip's reference buffer).

**How a conversion goes** (10 clock cycles, 1 MS/s):

- cycle 0 (`smp` = 1): the top plate tracks vin through the bootstrapped switch. The register
  holds the first trial, 0x80: the bottom plate of bit k is at vref while c_k = 0 (the drivers
  are inverters), so b7 is at avss and the others, with the dummy, at vref.
- cycles 1..8: the switch is open; the comparator fires on the falling clock edge; the
  rising edge that ends the cycle stores the decision in bit 8-i and sets the next trial
  bit. At trial T the top plate is vin + vref (S(0x80) - S(T)) Cu / Ctot with S the units at
  vref, so the comparator keeps the bit when vin > T vref/256: transition k is at k vref/256.
- cycle 9 (`eoc` = 1): d7..d0 (the register) hold the code; the next edge restarts.
  Reset holds the logic here (`smp` = 0), so that the bootstrap capacitor is charged
  before the first sampling cycle.

Because the array samples with the first trial's bottom plates, the top plate starts at vin
and converges to vcm: it never leaves 0..vref. The full scale is vref; the benches set
vref to the corner's supply (1.62 / 1.8 / 1.98 V: an input range inside the rails).

**Why a reference pin.** A DAC driven from avdd is ratiometric: an avdd change moves every
transition with it (0 dB of PSRR at full scale, the hand analysis). With vref a pin, the
avdd sensitivity left is the comparator's (its offset moves with its supply) and the
sampling switch's (its gate swing sets the charge it injects into the held top plate). The
reference charges the bootstrap capacitor from vref for that reason.

**Why the comparator does not fire while sampling.** `clkc = nor(clk, smp)`: firing in the
sampling cycle would put the comparator's reset transient on the top plate just as the
switch opens, a sampled error that depends on vin (the first version had it: 0.13 % of vin,
and the transistor-level logic and its XSPICE model, whose `smp` edges differ by 0.7 ns,
disagreed on codes because of it).

**Why bootstrapped.** The first reference used a transmission gate (nfet 16 um, pfet 32 um,
L 0.15, gates swinging 0..vref). It tracks at every corner but one family: cold, slow, low
supply. At ss, 1.62 V, -40 C an input at mid-range (0.81 V) leaves both devices with 0.81 V
of gate drive against thresholds, raised by the body effect, of 0.91 V (nfet) and 1.11 V
(pfet): both sit below threshold, the pair's resistance is 6.5 kOhm (kit models, operating
point), tau = Ron Ctot = 25 ns, and a conductance that collapses further as the top plate
approaches the input: the full form's tracking bench left 69.5 mV (11 LSB) after the 100 ns
cycle (fs 1.6 LSB, tt 0.2 LSB at the same supply and temperature). Widening the gate does not
help a device below threshold enough (its current is exponential in the missing overdrive),
so the gate drive has to follow the input: the bootstrapped switch (Abo and Gray). A MiM
capacitor CB is charged to vref while the switch holds; while `smp` = 1 it is placed between
vin and the gate, so vgs = vref CB / (CB + Cg) whatever the input (CB 10 x 10 um, ~0.2 pF,
against ~30 fF on the gate node: 0.87 vref). The same 8/0.15 um nfet then has 126 Ohm at ss
1.62 V -40 C mid-range, 139 Ohm at 0.95 vref, 208 Ohm at 125 C: tau <= 0.8 ns, tracking to
0.01 LSB at every corner, and a resistance that no longer depends on vin (no
signal-dependent sampling instant). The cost: one capacitor and ten small devices, and a gate
node above the supply (up to vin + vref); every device keeps its gate-source and
gate-drain voltages within vref, but the series device that protects the gate's pull-down
sees up to vin + Vth across drain and source in the tracking phase: noted for the layout
release. Because the short form's corners are not the switch's worst, its tracking bench
also runs at ss 1.62 V -40 C.

## Hand analysis (specs/hand_analysis.md, the SAR ADC section)

- **Unit capacitor (DNL).** sigma(DNL) at the MSB carry = sqrt(2^8 - 1) sigma_u; 3 sigma <=
  0.5 LSB needs sigma_u <= 1.04 %. With the brief's A = 2.8 %.um a unit needs (w + 0.15)^2
  >= 7.2 um2: 2.6 x 2.6 um, 15.1 fF (the kit's model has 0.47 %.um; its Monte Carlo gives
  far less than the brief's spread). Ctot = 256 Cu = 3.87 pF.
- **kT/C**: 38 uV rms at 125 C (0.005 LSB).
- **Noise budget.** ENOB >= 7.3 is SINAD >= 45.7 dB, 3.30 mV rms for a full-scale sine;
  quantisation takes 2.03 mV, leaving 2.60 mV rms for the comparator.
- **Timing.** 100 ns a bit: half a cycle for the array to settle (the bottom-plate drivers:
  Ron <= 2 kOhm for 1/2 LSB in 50 ns), half for the comparator (a StrongARM decides in well
  under 1 ns) and the logic.
- **Current.** DAC switching ~149 Cu vref^2 a conversion (4 uA at 1 MS/s), comparator ~1 uA,
  logic ~3-7 uA: about 12 uA.
- **Digital-supply bounce.** 180 mV of ringing on dvdd reaches the top plate only through
  coupling (bounce x Cc/Ctot: 76 fF for 0.5 LSB) and through the logic levels; the analog
  part takes nothing from dvdd.

## Your job

Copy the template and size every `?` of `sar_adc.spice`: the unit capacitor `wu`, the
comparator (`wtail`, `win`/`lin`, `wln`/`wlp`/`llat`) and the sampling switch (`wsn`, and
`wcb`, the side of its bootstrap capacitor). The architecture, the drivers and the logic are given. Keep the comparator's
internal node names `xp`, `xn` (the integrating nodes: the noise bench clamps them) and
`on`, `op` (the latch nodes: the bench times the integration on `on`).

What pulls which way (the reference's notes, NOTES.md, have the numbers):

- the input pair's area sets the offset (W/L = 2/0.15: sigma 16-18 mV; 4/0.5: 4 mV) and its
  drift with avdd, hence the PSRR; but its gate capacitance kicks the held top plate when the
  tail turns on, and the top plate's impedance at 0.1 ns is the drivers' Ron: with a big pair
  (8/0.3) and weak drivers the kick moved the comparator's threshold by 20 mV, code
  dependent;
- the latch's length sets how much of its mismatch moves with the supply (0.15 um: 0.9 mV of
  offset drift per 100 mV of avdd in the worst of 20 samples; 0.5 um: 0.3 mV);
- the tail sets the speed (2/0.15: 2 ns at ss for 0.1 LSB; 0.42/15: 47 ns, too slow);
- the switch: Ron (tracking, at ss 1.62 V 125 C 0.5 um of width leaves 1.6 LSB) against
  charge injection; CB against the gate node's capacitance (CB 2 x 2 um boosts the gate too
  little: 600 mV of tracking error).

```
cp -r labs/03_sar_adc/template mydesign
python -m anabist grade 03 --design mydesign            # short form; exit 0 when every row passes
python -m anabist grade 03 --design mydesign --mc 200   # more Monte Carlo seeds (make mc LAB=03 N=200)
python -m anabist grade 03 --design mydesign --form full   # every corner; FFT at transistor level
python -m anabist faults 03                             # the faults the checker must reject
python -m anabist datasheet 03                          # the reference's datasheet and plots (build/)
```

Everything the checker writes goes to `build/03_sar_adc/`.

## How it is graded

Stage 1, at every corner of the form (short: tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V -40 C;
the tracking bench also at ss 1.62 V -40 C):

- `benches/comparator.spice.j2`: decision time (clock edge to latched q) at 0.1 and 1 LSB;
  the integration time t_int (edge until `on` falls 0.45 V); the kickback on the held top
  plate of the real array with its drivers; `.noise` with the clock held in evaluation and
  xp/xn clamped at vdd/2 (the integration phase, linearised): the input-referred density,
  weighted by the integrating window sinc^2(f t_int), gives the noise of one decision.
- `benches/offset.spice.j2`: the offset of 30 Monte Carlo samples (tt_mm, fixed seeds,
  10 samples a session), each by a 13-step bisection of one-decision transients, at avdd and
  avdd + 0.1 V.
- `benches/dac.spice.j2`: the bit weights by AC (1 V on one bottom plate, the top plate
  floating), nominal and over 30 Monte Carlo samples (one MiM mismatch draw per bit:
  `m=N mult=N`, i.e. N independent units summed). The behavioural SAR loop in `checker.py`
  turns the weights into all 255 trial thresholds and the exact transfer: DNL of codes
  1..254 and INL against the end-point line.
- `benches/track.spice.j2`: the switch tracks for one clock from the previous conversion's
  state (the top plate starts about vref/2 from the input) against a 1 us track.
- `benches/convert.spice.j2` with the logic's XSPICE view: inputs at the major carries
  (64, 128, 192) to locate their levels.

The conversions run only when the comparator resolves a 0.001 LSB input within its 49 ns
slot (extrapolated from 0.1 and 1 LSB with the regeneration time constant), the weights meet
the DNL and INL rows, and the switch tracks to 0.5 LSB: a design that fails there is
rejected in two minutes, and the other rows say why they were not simulated.

Stage 2:

- transistor-level trains (the logic as kit cells), one per corner: 6 conversions, half an
  LSB either side of each carry's level. The top plate is read 0.5 ns before every
  comparison: level L(T) = vin - (top - vcm) of each trial T, taken from the conversions whose
  input sits within 1 LSB of it (only there is a level the transition: the sampled charge
  injection moves with vin). DNL at the carries, INL against the line through the levels;
  a decision against a residue of more than 0.25 LSB fails the row; the supply current
  (avdd + dvdd + vref, averaged over the train) is `adc.idd`.
- the same trains with the XSPICE logic: the codes must be the same, or the FFT below does
  not stand for the block (the residues agree within a few uV);
- the XSPICE trains again with 100 mV of ripple at 1.37 MHz on avdd: PSRR (below);
- `bounce`: a DC input at 100.5 LSB, one clean conversion and four with dvdd ringing after
  every clock edge (damped 250 MHz, tau 4 ns, up to 180 mV after rising edges and 90 mV after
  falling ones, amplitude and sign drawn per edge with a fixed seed): the spread of the
  codes (max - min) is `adc.bounce`;
- `noisecheck`: five comparators at -1.5..+1.5 sigma share one white-noise source on their
  reference input (as in the FFT below), 200 decisions each; a probit fit of P(1) gives the noise the decisions
  actually saw, to compare with the .noise figure that sized the source;
- the FFT: 128 points, 53 cycles (a prime: coherent, no window), 414 kHz, 0.95 of full
  scale, tt; the comparator's noise injected on vcm with the .noise rms, a new value every
  clock 1 ns before each comparison, linear in between: the waveform of TRNOISE(rms 100n),
  drawn in Python from a fixed seed and given as a PWL, because ngspice 45's TRNOISE cannot be
  seeded (`setseed`, `.options seed` and `set rndseed` all left its sequence different from
  run to run, and the ENOB with it by 0.14 bit); the logic as its XSPICE view (short form;
  4 sessions of 32 conversions) or at transistor level (full form: 256 points, 103 cycles).
  ENOB = (SINAD - 1.76)/6.02 with SINAD from all bins but DC, no amplitude correction.

**PSRR (the definition of this lab).** vref and vcm are clean; avdd carries a 100 mV
sinusoidal ripple at 1.37 MHz (not related to the 1 MS/s sampling). The error is the
largest change of the top plate at any comparison of the XSPICE train against the same train
without ripple, plus the largest change of the comparator's offset per 100 mV of avdd over
the Monte Carlo samples (the offset bench at avdd and avdd + 0.1 V): both are input-referred.
PSRR = 20 log10(100 mV / error), worst corner.

**Area (estimate).** The array as 18 x 18 unit cells (a ring of dummies) at the MiM pitch
(wu + 0.84 um), each transistor as (W + 1)(L + 1.2) um2, the cells' Liberty area at 70 %
use, and 30 % for routing.

## Rows (specs/table.csv, block `sar_adc`)

| row | what | limit |
|---|---|---|
| adc.dnl | weights (nominal, Monte Carlo) and transistor-level carries, every corner | <= 0.5 LSB |
| adc.inl | the same | <= 1 LSB |
| adc.enob | coherent FFT, tt | >= 7.3 bit |
| adc.bounce | code spread, 180 mV ringing on dvdd | <= 1 LSB |
| adc.psrr | 100 mV on avdd (above) | >= 40 dB |
| adc.idd | avdd + dvdd + vref at 1 MS/s | <= 100 uA |
| adc.area | estimate | <= 0.03 mm2 |
| adc.tdec | comparator decision time at 0.1 LSB, every corner | <= 25 ns |
| adc.offset | comparator offset, abs(mean) + 3 sigma, Monte Carlo | <= 30 mV |
| adc.comp_noise | comparator input-referred noise per decision (.noise) | <= 2.6 mV |
| adc.kick | kickback left on the top plate after a comparison | <= 0.1 LSB |
| adc.track | sampling switch tracking error after one clock | <= 0.25 LSB |
| adc.fom | Walden figure of merit | <= 150 fJ/step |
| adc.equiv | codes where the XSPICE logic and the kit cells differ | 0 |
| adc.noise_check | injected noise seen by the comparator vs .noise | <= 20 % |
| adc.dnl_brief | DNL of the behavioural loop with the brief's 2.8 %.um matching | <= 0.5 LSB |
| adc.inl_brief | INL, the same | <= 1 LSB |

The last ten rows were added with Release 2 (their reasons are in specs/table.csv). The
brief-matching rows use the statistics the hand analysis sized the unit with (2.8 %.um, 2000
draws, fixed seed): the kit's own Monte Carlo (0.47 %.um) cannot see an undersized unit.

## Planted faults

| fault | what | caught by |
|---|---|---|
| msb_unit_open | one of the 128 MSB units unconnected (m=127) | adc.dnl (weights: code 127 missing, DNL -1) |
| comp_tail_shrunk | comparator tail 0.42/15 um instead of 2/0.15 um | adc.tdec (47 ns at 0.1 LSB at ss, 56 ns for 0.001 LSB > 49 ns slot; the conversions are then not simulated) |
| switch_mis_sized | sampling switch at 1/16 of its width (0.5 um) | adc.track (at ss 1.62 V 125 C it leaves 1.7 LSB after one cycle; the conversions are then not simulated) |

## Reference results (short form; datasheet.md has every corner)

Sizes: unit 2.6 x 2.6 um; tail 2/0.15, pair 4/0.5, latch n/p 2/4 at L = 0.5, reset 1 um;
switch nfet 8/0.15 um bootstrapped by a 10 x 10 um MiM; MSB drivers 16/32 um.

- DNL / INL from the weights: nominal 4e-5 / 4e-5 LSB; 30 Monte Carlo samples (the kit's
  mismatch) worst 0.063 / 0.040 LSB; with the brief's 2.8 %.um, abs(mean) + 3 sigma 0.50 /
  0.25 LSB (the hand analysis: 0.49 / 0.24). At transistor level, at the carries 63/64, 127/128,
  191/192: DNL <= 0.006 LSB at every corner, INL <= 0.012 LSB (line through the carry levels;
  with the transmission gate 0.012 / 0.075: its charge injection moved with vin).
- ENOB 7.77 (128 points, 53 cycles, 414 kHz, tt, the comparator's noise from seed 2):
  SINAD 48.5 dB, THD -61.7 dB. The transmission gate of the first reference gave 7.67 with
  THD -54..-55 dB: its signal-dependent Ron at 414 kHz; the bootstrapped switch's Ron does
  not depend on vin.
- Tracking: <= 0.006 LSB after one cycle at every short-form corner and at ss 1.62 V -40 C
  (the transmission gate: 11 LSB there).
- Comparator: 1.4 / 2.0 / 0.9 ns at 0.1 LSB (tt / ss / ff), 0.62 / 0.72 / 0.55 mV rms of
  noise per decision (.noise; the decisions under the injected source saw 0.65 mV for 0.62
  injected); offset sigma 4.0 mV over 30 samples; kickback residual 0.014 LSB (peak 0.65 LSB
  during the evaluation, after the decision).
- Bounce: codes 99 99 99 99 99, the last residue moved 0.01 LSB.
- PSRR 48.1 dB (ff): top plate 0.06 mV, comparator offset drift 0.33 mV per 100 mV of avdd
  (worst of 30 samples). The goal of 55 dB is not met: the latch's mismatch moving with the
  supply sets it (a larger pair and latch, 8/0.5 and L = 0.3, gave 0.18 mV: about 54 dB,
  with twice the kickback).
- Supply 6.7 uA (ss) to 8.4 uA (ff): avdd 1.1, dvdd 2.9, vref 4.4 uA. Walden FoM 62 fJ/step.
- Area (estimate) 0.0066 mm2 (the bootstrap capacitor adds 0.0001 mm2).

Full form (45 corners, 200 seeds, FFT of 256 points at transistor level; 93 min on 6 cores):
every row passes; worst ENOB 7.92, PSRR 46.4 dB (ff 1.8 V -40 C), current 16.7 uA (ff 1.98 V
125 C), decision 5.9 ns (ss 1.62 V -40 C), tracking 0.047 LSB (ff 1.98 V 125 C).

**Known limits of the benches.** The transistor-level DNL uses the top plate's residues and
assumes one comparator threshold for every trial; a bisection of the transitions with
0.05 ns steps (NOTES.md) found that threshold constant within 0.13-0.56 mV (0.02-0.07 LSB)
at the carries.
