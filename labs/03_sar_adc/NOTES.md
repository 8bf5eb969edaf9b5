# Lab 3 (SAR ADC) working notes

Measured on this machine (8 cores). "8-core" times: ngspice processes with 3-8 others beside
them; "2-core": `ANABIST_JOBS=2 taskset -c 0,1` (what CI has). Scratch decks and scripts that
produced the study figures: build/03_sar_adc/scratch/ (not kept).

## Architecture decisions (see README.md for the reasons in the students' words)
- Top-plate sampling, 255 + 1 dummy MiM units (2.6 x 2.6 um, 15.1 fF; Ctot 3.87 pF), bottom
  plates driven by inverters between VREF and AVSS; sampled state = first trial 0x80, so the
  top plate stays in 0..VREF. Transition k at k VREF/256.
- VREF and VCM are pins (clean bench sources). VREF = the corner's supply (with VREF = 1.8 V
  at ss/1.62 V the TG's pfet junction forward-biased at the top of the range: INL 2.7 LSB).
- Sampling switch: bootstrapped nfet 8/0.15 (Abo-Gray style, CB 10 x 10 um MiM charged from
  VREF). The first reference had a TG (16/32 um) that failed the full form's tracking at
  ss 1.62 V -40 C (69.5 mV = 11 LSB; fs 1.62 V -40 C 1.6 LSB; tt 0.2 LSB): at mid-range both
  devices below threshold (operating point: Vth 0.91 / 1.11 V with body effect against 0.81 V
  of drive; 6.5 kOhm). Bootstrapped: 126-208 Ohm over corners, tracking <= 0.006 LSB. Its
  supply is VREF (with the TG's drivers on AVDD the held top plate followed AVDD ripple by
  0.45 mV/100 mV; on VREF 0.05-0.06 mV/100 mV; the same with the bootstrap: 0.060 mV).
- Reset puts the logic in the spare cycle (smp = 0), not in sampling: with reset = sampling
  the bootstrap capacitor was never charged before the first conversion, whose code was off
  by up to 46 codes (the first of each FFT chunk: ENOB 3.7; the bounce bench's clean
  reference conversion moved 1.9 LSB). The bench releases reset before the clock's first
  edge, which starts conversion 0's sampling cycle (same timing as before).
- Stress: the bootstrapped gate reaches vin + 0.87 VREF; gate-source and gate-drain stay
  within VREF, but XB8 (the pull-down's series device, gate at VREF) sees up to vin + Vth
  (~2.3 V at the top of the range) drain to source while tracking: to be reviewed with the
  layout (Release 3), e.g. a second series device.
- StrongARM (nfet input) + buffers + NOR SR latch on AVDD. Comparator clock = nor(clk, smp):
  no comparison during sampling. Before this, the comparator's reset edge coincided with the
  switch opening: sampled error 0.13 % of vin, and the two logic views (smp edge 0.7 ns apart)
  gave different codes.
- Logic: sar_logic.v (one-hot ring of 10 + 8-bit register, eoc = step 9), Yosys -> 41
  sky130_fd_sc_hd cells, 18 flip-flops, 654 transistors, 582 um2. A first version had an
  8-bit output register (edfxtp; 904 transistors): dropped (-30 % transistor-level time);
  d7..d0 is the register, valid while eoc = 1.
- XSPICE view generated from the same Yosys JSON: d_lut per cell (truth table from the
  Liberty function), d_dff per flip-flop, adc_bridge with ONE threshold at vdd/2 (two
  thresholds gave an X on cmp at the operating point, which the LUTs propagated forever:
  a whole 32-conversion FFT chunk read 0x00).
- Bench clock starts one period early with rstn low, first counted edge at t0 = 151 ns;
  comparator edges at 101 + 100 k ns, 1 ns after each TRNOISE point (NT = 100 ns).

## Sizing history (what moved what)
| change | effect |
|---|---|
| pair 8/0.3, drivers 2/4 (MSB) | kick dipped the top plate 30 mV during integration: threshold +20 mV, code dependent |
| pair 2/0.15, drivers 16/32 | decisions consistent; offset sigma 16-18 mV; drift up to 1.3 mV/100 mV: PSRR 35 dB |
| pair 4/0.5, latch L 0.15 | sigma 4.3 mV, drift 0.89 mV/100 mV (20 samples) |
| pair 4/0.5, latch L 0.5, reset 1 um | sigma 4.3 mV, drift 0.31 mV/100 mV; PSRR 48 dB (reference) |
| pair 8/0.5, latch L 0.3, reset 1 um | sigma 3.0 mV, drift 0.18 mV/100 mV (would reach ~54 dB), kick 2x |
| switch 8/16 -> 16/32 | FFT at 414 kHz: ENOB 7.40 -> 7.74 (100 kHz: 7.98); 24/48, 32/64, 24/72 no better |
| TG 16/32 -> bootstrapped nfet 8/0.15, CB 10 um | ENOB 7.67 -> 7.77, THD -55 -> -61.7 dB; tracking at ss 1.62 V -40 C 11 LSB -> 0.005 LSB; CB 4 um still tracks (0.02 LSB), CB 2 um 600 mV off; W 0.5 um 1.7 LSB at ss 125 C (the fault) |
| tail 0.42/6, /15 (fault) | ss decision 17.5 / 47 ns at 0.1 LSB (L = 20: no convergence) |

Comparator threshold vs code (kick through the drivers' Ron; bisection of the transition in
sar_analog with 0.05 ns steps, scratch bench): reference sizing, spread of the threshold over
trials 63/64/65/127/128/129: ss 0.24 mV, tt 0.13 mV, ff 0.56 mV (0.03-0.07 LSB). This is
what the residue method of the trains does not see (it assumes a constant threshold).

## Simulation accuracy (important)
- A regenerative comparator's decision is sensitive to the time step: gear with 1 ns max
  step moved bisected transitions by up to 0.33 LSB (0.2 ns: 0.1 LSB; 0.05 ns converged);
  trap with 0.1-0.5 ns steps even reversed P(1) vs input. `trtol=1` at 1 ns matched 0.05 ns.
  Hence: decisions near threshold are never the measurement at transistor level; residues
  (top plate before each edge) are: 5 ns max step = 0.5 ns within 0.01 mV.
- The FFT (XSPICE logic): trtol=1, 5 ns: the same codes as default trtol and as 1 ns.
- Offset bisection: 0.02 ns step, 10 ns clock (0.05 ns within 0.02 mV of 0.005 ns).

## Measured figures (reference, short form; 2-core run unless said)
- Comparator decision at 0.1 LSB: tt 1.4 ns, ss 2.0 ns, ff ~1 ns (1 LSB: 0.9 / 1.4 ns);
  t_int 0.21 ns (tt), 0.39 ns (ss); white noise ~7 nV/rtHz; noise per decision 0.62 mV rms (tt);
  kick peak -4.3 mV (0.6 LSB) during evaluation, residual -0.1 mV (0.016 LSB).
- Offset (30 samples, tt_mm): sigma ~4 mV; worst drift 0.33 mV per 100 mV of AVDD.
- Weights: nominal DNL/INL 4e-5 LSB; Monte Carlo (30, kit mismatch) worst DNL 0.063, INL 0.040.
- Transistor-level trains (carries 64/128/192, 6 conversions; bootstrapped switch: DNL <= 0.006,
  INL <= 0.012; the TG figures follow): DNL <= 0.012 LSB, INL <= 0.075
  (line through the 9 carry levels; the levels are taken only from inputs within 1 LSB of them:
  the sampled charge injection moves with vin, -2.5 mV at 0.25 VREF to +1.7 mV at 0.75 VREF,
  and mixing far inputs gave a false 0.12 LSB); codes equal to the XSPICE view's everywhere.
- ENOB, bootstrapped switch: 7.77 (seeded noise), SINAD 48.5 dB, THD -61.7 dB. With the TG:
  7.63-7.77 over eight runs (128 points, 53 cycles, 414 kHz, tt, XSPICE logic, noise
  0.62 mV); SINAD ~48.3 dB, THD -54..-55 dB. Without noise 7.74; at 100 kHz 7.98; 256 points /
  103 cycles 7.75. TRNOISE is not reproducible in this ngspice (setseed + reset, .options seed,
  set rndseed in .spiceinit: all tried, the sequence changes every run).
- Transistor-level FFT (full form): smoke test of 2 chunks x 16 conversions with the kit cells
  at trtol=1: ~8 min a chunk on the 8-core machine (~28 s a conversion); the full form's 256
  points are 16 such chunks (~2 core-hours).
- Bounce: codes 99 x5 (spread 0), last residue moved 0.01 LSB.
- PSRR 48.1 dB (worst ff): top plate 0.06 mV + comparator drift 0.33 mV per 100 mV.
- Supply current 6.7 (ss) / 8.4 (ff) uA: at ff AVDD 1.10, DVDD 2.91, VREF 4.41 uA (TG: 8.3).
  Walden FoM 62 fJ/step (TG: 62-67).
- Area estimate 0.0066 mm2 (array 3834 um2, transistors and the bootstrap MiM 415 um2, logic 831 um2, +30 %).

## Run times
| bench | 2-core (s) | 8-core (s) |
|---|---|---|
| comparator, per corner | 20-24 | 38 |
| offset MC, 10 seeds x 2 supplies | 27-29 | 44-46 |
| dac weights (nominal / 30 MC) | 5 / 6 | 7 |
| track, per corner | 21-24 | 33 |
| locate (XSPICE, 6 conv) | 11-12 | 15 |
| train (transistor, 6 conv) | 74-110 | 105-175 |
| equiv / psrr (XSPICE, 6 conv) | 9-10 | 15-18 |
| bounce (transistor, 5 conv, PWL dvdd) | 209 | 212-294 |
| noisecheck (5 comparators x 200) | 77 | 68 |
| fft chunk (XSPICE, 32 conv) | 43-47 | 27-40 |
| whole grade, reference | 554 (9m14s) | 297-370 |
| a gated fault (stage 1 only) | 134 | - |
| tests/test_lab03.py (reference, template, 3 faults with n=4, unit tests) | 696 (11m36s) | - |

## What is left
- Release 3: layout of the array (common-centroid, dummy ring), comparator, switch and the
  placed cells; extracted weights into the same behavioural loop (view pex_c) and the trains
  on the extracted netlist; area from the layout.
- Full form (45 corners, 200 seeds, transistor-level FFT of 256 points in 16 chunks of 16
  conversions), bootstrapped reference: PASS 17/17 in 93 min on 6 cores (FFT chunks ~12 min
  each, trains with 7 carries 5-7 min each). Worst: DNL 0.073 / INL 0.041 (200 MC weights),
  ENOB 7.92 at transistor level (SINAD 49.4 dB, THD -61.7 dB), PSRR 46.4 dB (ff 1.8 V -40 C),
  current 16.7 uA (ff 1.98 V 125 C: leakage; VREF 11.1 uA), decision 5.9 ns at 0.1 LSB
  (ss 1.62 V -40 C), noise 0.86 mV (sf 1.98 V 125 C), offset 12.6 mV (200 samples), tracking
  0.047 LSB (ff 1.98 V 125 C: the off switch's leakage over the hold), equiv 0 codes differ.
  The transmission-gate reference had failed it at stage 1 (tracking 11 LSB at ss 1.62 V -40 C).
- PSRR goal (55 dB) not met: 48.1 dB; the comparator's offset drift with avdd dominates
  (a bigger pair and latch would reach ~54 dB at twice the kickback), or a preamplifier.
- The transistor-level DNL assumes one comparator threshold per corner; a full-form bench
  that bisects the carries' transitions with 0.05 ns steps (the scratch study) would close it.
- TRNOISE is not reproducible run to run in this ngspice: the benches now inject its
  waveform (white, a value every clock, linear between) as a PWL drawn from a fixed seed.
