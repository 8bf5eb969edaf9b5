# 04 — The LNA's self-test: DC readings, an 8-bit ADC, a cubic fit

This is the lab the course builds towards: the receiver's LNA (Lab 0) checked with DC readings
only. The test-current generator (Lab 1) and a test tone drive the LNA; two power detectors
(Lab 2) turn the RF at the generator's measurement node and at the LNA's output into DC; your
interface brings those millivolts to the SAR ADC (Lab 3); your tester, a Python function that
sees only ADC codes, reports the LNA's gain and input P1dB and says pass or fail.

You design three things:

1. **the attenuator** `st_att` between the LNA's output and its detector;
2. **the interface** `st_amp` between the detectors and the ADC (the design task the brief
   names: the detector's output spans millivolts, one LSB of the ADC several);
3. **the tester** `tester.py`: codes in, gain, P1dB and a verdict out (its cubic fit is yours).

The brief asks for the gain within 1 dB of S21 (the 2007 thesis reached 3.5 %, 0.3 dB, Table
XVII: 0.53-0.73 dB over corners and temperature). The course's goals: gain within 0.3 dB and
P1dB within 0.5 dB at every short-form corner and over 30 mismatch seeds; the good LNA always
passes, a bad one always fails. The reference's figures are at the end.

## The chain

```
   test tone (port, 50 Ohm)        board: Cc, Lg                 board: Ld, Co, 50 Ohm port
   EMF  r_k x A ----/\/\----||----^^^^----+---- g   LNA (Lab 0)   out ----+----||---- p2
                     Rs      Cc     Lg    |                                |    Co
                                          |  out (C2) of the generator     +--||--+-- a --> detector D_o (Lab 2)
   vtest --> generator (Lab 1) -----------+            st_att:  CA        CB  RB      out --> st_amp ino
                 m --> detector D_m (Lab 2) out --> st_amp inm
                                                      st_amp --> SAR ADC (Lab 3) vin --> codes --> tester.py
```

The generator, the detectors and the attenuator stay on the LNA in normal operation (biased,
idle). The interface reads one detector at a time (a mux), the ADC converts its output.

## Two stimuli, and why

**The gain: current injection (the 2007 thesis, equation (19)).** vtest = 0.3 V on the
generator's input gives itest of about 0.17 mA into the gate; the input port is terminated (no
tone). The detector on m reads v(m) = im R1 = (C1/C2) itest R1, the one behind st_att reads the
output; with R1 measured at DC (the thesis' pre-test) and the board's source branch
Zsrc = Rs + jwLg + 1/(jwCc),

    S21 = 2 |Hco| v(out) / (itest |Zsrc|),   |Hco| = |RL / (RL + 1/(jwCo))|

exactly, by Norton's theorem: a source of EMF vs behind Zsrc is a current vs/Zsrc into the
gate. Detector errors shared by the two readings cancel (both sit in the square-law region).

**The compression: the receiver's test tone at the input port.** Lab 1's generator cannot
drive the LNA into compression. Its output current is the swing of its node x through C2
(20 fF, 3.8 kOhm at 2.1 GHz): x swings about 0.9 V at most, so itest saturates near 0.2 mA
(simulated: 0.19 mA at vtest = 0.4 V, 0.21 mA at 1.5 V). The LNA compresses at 1.2 mA of
Norton current (-13.5 dBm available through |Zsrc| = 110 Ohm); the generator reaches 0.15 of
that. A generator strong enough (1.9 mA at 1.62 V) needs C2 of about 300 fF: idle, it loads
the gate with 50-100 fF (S21 -0.1 to -0.2 dB, S11 -14 dB), and im/itest then depends on the
gate's impedance as (Rg/X2)^2, about 17 %. So the compression sweep uses the test tone the
transceiver's loopback puts at the receiver's input, at LEVELS r_k = 0.1 .. 1.6 (16 levels)
of A_NOM = 0.1335 V EMF, the nominal 1 dB compression point: 0.1 to 1.6 times it, as the
2007 seed paper (004) sweeps. The test program sets the levels through a programmable
attenuator whose steps are capacitor ratios: the tester knows the ratios, not the absolute
level. The absolute scale comes from the gain measured by current injection: at small signal
the output is S21/2 times the EMF.

**Why not a detector at the gate.** It reads vg, not the EMF: the LNA's input impedance
changes as it compresses (vg/vs rises 1-3 % from 0.5 to 1.5 A1dB), which moves P1dB read
through vg by +0.3 dB at tt (bare LNA); with a detector on the gate, +0.6 dB at tt and +1.0 dB
at ff in this chain. Its readings at the current-injection level are also tiny (vg of about
20 mV: Vdet about 1.6 mV).

## The attenuator (your block)

The output swings up to 1.9 V amplitude at 1.6 A1dB; the detector's range ends at +5 dBm
(0.56 V at its pin). A capacitive divider CA / (CA + CB + Cdet) of about 1/4.8 keeps the pin
under 0.45 V. Its load on the drain tank is CA in series with CB (about 42 fF with the
reference's 5 x 5 and 9.5 x 9.5 um MiMs); `st.ds21` measures what the test blocks cost the
LNA. RB (20 um, 21 kOhm) only sets the pin's DC level. The divider's ratio moves 1.7 % over
the sweep (the detector's input capacitance changes as it rectifies): the output channel's
stored fit is therefore made through the attenuator (below), not through the detector alone.

## The interface (your block): hand analysis

**The problem.** The readings the tester needs span

| reading | detector output (zeroed) |
|---|---|
| m under current injection | 4.5 .. 9.5 mV |
| output under current injection | 5 .. 17 mV |
| output over the sweep | 3.5 mV (0.1 A1dB) .. 290 mV (1.6 A1dB) |

while one LSB of the ADC (reference 1.5 V) is 5.9 mV. The detector is square-law at the
bottom: a reading V moves by V ln10/10 per dB, so a quantisation step dV costs 4.34 dV/V dB
of input power. The 2007 seed paper found that a noise of 1 % of full scale (on voltage
amplitudes) costs about 0.9 dB of P1dB and 3 % about 3.7 dB; with square-law readings the
same LSB is 1/a^2 larger relative to a small amplitude a. A model of this chain (the
simulated LNA and detector curves, an ideal 8-bit quantiser, the tester below) gives:

| interface | P1dB error dB (tt / ss / ff) | gain error dB |
|---|---|---|
| one gain (top of the sweep at 90 % of full scale) | -3.4 / +0.1 / -1.2 | 0.2 .. 0.6 |
| one gain, 10 bits | +0.2 / -0.7 / +0.5 | 0.02 .. 0.04 |
| gains x16 and x128 (a 3-bit range switch) | +0.1 / -0.7 / +0.4 | 0.03 .. 0.05 |
| no quantisation at all | +0.1 / -0.6 / +0.6 | 0.01 .. 0.02 |

(the last line is what the detectors' one typical fit costs: see "Limits" below). So the
interface needs about three bits of gain ranging in front of the 8-bit ADC: gains 4, 16 and
64, read with the largest that keeps the output under 90 % of full scale (the test program's
rule). A reading then spans at least a quarter of the range above the zero's pedestal (about
40 codes): 1 LSB is at most 2.5 % of it, 0.1 dB of the detector's input power. The P1dB still
moves with where the zero falls between two codes: on the reference's simulated interface
outputs, an ideal 8-bit quantiser whose offset is swept over one LSB moves the P1dB estimate
over 0.41 dB (tt), 0.27 dB (ss) and 0.14 dB (ff) with an unweighted fit, 0.33 / 0.25 / 0.14 dB
with the reference tester's fit, which weights each reading by its size in codes (below). That
is the seed paper's finding in this chain: a few tenths of a dB of P1dB from one LSB.

**Offsets.** At x64 the detectors' offset (the replica pair's mismatch, sigma 2.6 mV, Lab 2)
would be 0.17 V sigma at the output: the interface must zero it before it amplifies. An
AC-coupled (correlated double sampling) stage does: during auto-zero (RF off) the coupling
capacitor CC1 stores the detector's RF-off level and A1's input rests at vb1; released, only
the detector's RF-on step reaches A1. The second stage stores A1's output (its offset times
G1, the first switch's charge) on CC2 the same way; az2 is released after az1, or A1's release
step would pass through CC2 to the output amplified by 4 (the first version did that: its
zero sat at the output's bottom rail at gain 64). What is left is A2's offset times 4 and the
last switch's charge: a constant, which the tester's zero reading removes.

**The stages.** A1 and A2 are the same pmos-input two-stage Miller opamp (their inputs rest
near ground: vb1 = 60 mV, vb2 = 85 mV), non-inverting, with a resistor string to vss: A1's
taps give 1, 4 and 16, A2's 4. A1's output rests at G1 vb1, so vb1 follows the gain: at t1 a
second current steered into RV1 lifts it to 240 mV (at 60 mV A1, a follower there, has its
output stage in triode: its error changed by 1.3 mV between the zero and a reading, a gain
error of 1-3 % on the t1 readings that moved P1dB by 0.5 dB at ss); at t16 a switch shorts part
of RV1 (35 mV, A1 rests at 0.56 V instead of 0.96 V). A1 then rests at 0.24, 0.24 and 0.56 V. The taps' switches carry no current (they feed A1's input
gate), so their resistance does not enter the gain. A2 drives the ADC: its 3.87 pF array
samples from the output. With the loop's feedback factor 1/4 and about 100 MHz of gain
bandwidth the kick decays with tau = 1/(2 pi GBW/4) of about 6 ns, 16 time constants inside
the 100 ns sampling cycle (simulated: the sampled and the settled output agree within 0.1 mV).
A1 at gain 16 settles in the 300 ns the test gives the detectors (its loop at 1/16).

**Noise and droop** are far below an LSB: the readings are averaged by the detectors'
filters and the sampled levels hold on 1 pF for a microsecond.

**Stress at the switching instants.** A falling gain step (A1's output dropping 0.5 V) or an
az2 closed while az1 resets A1 pulled z below ground through CC2 (2.15 V across XAZ2's gate at
ff). The test therefore makes its readings with the gain only rising (all t1 readings, then
t4, then t16), and closes az2 150 ns after az1 (z, floating, follows A1's output back to its
rest first). The three taps' switches change together (their gate charges cancel; a
make-before-break sequence doubled n1's dip) and n1 dips about 50 mV for a moment: vb1 keeps
it above ground. `st.vmax` and `st.fwd` watch every transistor through the whole test.

**Bias** comes from one pfet diode on ib (10 uA drawn out of the pin by the chip's bias
generator); the bias line is decoupled to vdd, or A2's output swing modulates it through its
load's gate-drain capacitance. vb1 and vb2 come from separate sources: a shared one let CC2
feed A1's output back into A1's input during auto-zero (it oscillated at gain 16).

## The tester (your code)

The tester is part of the design you hand in: in a product the test program's arithmetic (how
codes become a gain, which curve is fitted, where the 1 dB point is read) is as much the
self-test as the interface is, and a bad fit fails the LNA's test as surely as a bad
amplifier. So `tester.py` is graded like the netlist, by the rows, and it runs like a layout
script: in its own sandboxed process (anabist's script runner, 30 CPU seconds, writing only its run folder, no
network), with imports limited to math and numpy, checked before anything runs. The grader
never imports it.

`test(data)` gets the codes of every reading (RF off after auto-zero, and RF on), and what the
test program knows: the ADC's nominal reference and bits, the interface's gains and the two
channels' stored fits (made once, at tt), the board, the generator's C1/C2 and R1 measured at
DC, and the tone's relative levels. Steps:

1. **Zero**: Vdet = (code - zero code) x LSB / gain.
2. **Map to amplitude** through the channel's stored fit (Lab 2's form: P = cubic in ln Vdet,
   amplitude = sqrt(100 P)): v(m) at m, v(out) at the LNA's output.
3. **Gain** by equation (19).
4. **The compression curve**: the port's output at every level, a third-order polynomial
   fitted to it (least squares weighted by each reading's size in codes: a reading of N codes
   is known to about 1/N), its 1 dB point, and the absolute scale from the gain.
5. **Verdict**: pass when the gain meets lna.s21 (15 dB).

**Which cubic.** The 2007 seed paper fits the output voltage as a cubic of the input voltage
and reads P1dB from a1 and a3 (careful: with the fitted amplitude y = c1 x + c3 x^3, the 1 dB
point is at x^2 = 0.1087 |c1/c3|; the paper's 0.145 belongs to the Taylor coefficients, where
the fundamental is a1 + 3/4 a3 A^2). On this LNA, whose compression is sharp (the output
clips), that cubic misplaces P1dB by -0.1 / -0.8 / +0.1 dB (tt / ss / ff, exact readings).
A cubic of the gain in dB against the input power (the level squared) follows it within
0.1 dB, and gives the small-signal gain as its constant term. The reference weights each
reading by its size in codes (its resolution). The weights also move the result where the
detector's law differs from its tt fit: on the reference's unquantised interface outputs the
P1dB error at ff is +0.90 dB unweighted and +0.59 dB weighted (tt +0.19 / +0.16, ss -0.16 /
-0.14): at ff the fit reads the small outputs 0.25 dB lower than the knee's, relative to tt,
and the unweighted cubic lets those small readings set its small-signal gain. Fit what you
like; the row judges the result.

## The test program (what the lab runs)

For each reading: select the detector and the gain and raise az1, with the previous
stimulus still on, which turns off 50 ns later; az2 rises 150 ns after az1; the detector decays to its RF-off level (1 %
in 0.5 us; its tail for another microsecond); az1 is released at 1.5 us, az2 at 1.9 us (after
the detector's filter has recovered from the first switch's charge); the ADC samples the zero
at 2.1 us; the stimulus turns on at 2.8 us; the ADC samples the reading at 3.1 us (one
conversion later), and the stimulus stays on until the next reading's auto-zero. The gain is
the largest whose output, predicted from the nominal gains and a 0.4 V pedestal, stays under
90 % of full scale (with 7 % margin). The readings: m and the output under current injection,
the output at each of the 16 levels: 18 readings, about 58 us of test time, made in the
order of rising gain (above).

## Benches and how the grade is composed

Simulating every reading end to end (RF at 2.1 GHz through 1 us of detector settling and a
transistor-level conversion) costs minutes a reading. The grade composes the blocks' own
benches instead, and checks the composition end to end:

1. `benches/rf.spice.j2`, one ngspice session a corner: R1 at DC (force 10 uA through m), the
   RF-off operating point, then each stimulus (current injection, the 16 levels) as a 120 ns
   transient from RF off; a detector's reading is its output averaged over the last 20 RF
   periods, and must have settled (the window before differs by under 0.5 %). LTE-controlled
   steps (trtol = 1, reltol = 1e-4): within 0.2 % of reltol = 1e-6 with fixed 20 ps steps, at
   a third of the time.
2. `benches/interface.spice.j2`: st_amp alone on those levels (ideal sources stand for the
   detectors' settled outputs), one window a reading with the test program's timing; at tt
   also three calibration steps, the interface's gains given to the tester. The same deck
   measures every transistor's terminal voltages and junction bias (stress rows).
3. Lab 3's `convert.spice.j2`: the ADC (its logic as the XSPICE twin, Lab 3's adc.equiv) on
   the interface's outputs, one conversion each, the reference at 1.5 V at every corner.
4. `benches/e2e.spice.j2`, one reading a corner, from the RF source to the ADC's code in one
   deck: the output at 1.2 A1dB (tt), m under current injection (ss), the output under
   current injection (ff), zero and reading. The ADC's input it samples must agree with the
composition's within half an LSB (`st.e2e`): then the codes are the same, or neighbours where
the level lies that close to a transition (two honest simulations of one circuit differ by a
fraction of a millivolt; an exact code match compares that with the distance to the nearest
transition: the first run had ADC inputs 0.1 mV apart that straddled one). The
   short form runs the ADC's logic as its XSPICE twin (the transistor-level logic costs about
   20 minutes a deck); `--form full` runs it as kit cells.
5. `benches/reference.spice.j2`: the reference answers, Lab 0's method on the LNA as it sits
   on the chip (the test blocks attached and idle): S21 by AC, P1dB from single tones
   (0.5 dB steps), and S21 of the LNA alone for `st.ds21`.
6. `benches/characterize.spice.j2`: the stored fits, once at tt: the detector alone driven at
   its pin, the attenuator and a detector driven at the attenuator's input.
7. Monte Carlo (`st.gain_mc`): the RF bench's gain reading at tt_mm for 30 seeds (with S21 per
   seed), the interface at tt, the ADC's transfer from its bit weights (Lab 3's AC bench) and
   one offset placed by this test's XSPICE conversions at tt.

## Rows (specs/table.csv, block `self_test`)

| row | what | limit |
|---|---|---|
| st.gain_err | abs(gain estimate - S21 (AC)), every corner | <= 1 dB (brief) |
| st.gain_mc | the same over 30 mismatch seeds (the gain reading) | <= 1 dB |
| st.p1db_err | abs(P1dB estimate - P1dB from single tones), every corner | <= 1 dB |
| st.verdict | the tester's verdict on the LNA (1 = pass) | >= 1 |
| st.ds21 | S21 with the test blocks attached against the LNA alone | <= 0.2 dB |
| st.e2e | largest difference of the ADC's sampled input, end to end against composed | <= 0.5 LSB |
| st.vmax | largest terminal difference of st_amp's transistors | <= 1.98 V |
| st.fwd | largest junction forward bias in st_amp | <= 0.3 V |
| st.area | st_amp + st_att layout | <= 0.03 mm2 |
| st.drc, st.lvs | Magic drc(full) errors, netgen LVS problems | 0 |

**Limits.** P1dB is an absolute input power; its scale is read through one detector (the
generator's node, by the gain reading). Lab 2's detector, read with its one typical fit (made
at tt), reads 0.6-0.7 dB low at ss/125 C and 0.3-0.45 dB high at ff/-40 C (pd.range_typ), so a
P1dB error of 0.5 dB cannot hold at every corner: the row's limit is 1 dB (the seed paper's
"about 1 dB"), the goal stays 0.5 dB. The gain's two readings share that error and it cancels.

## Planted faults

| fault | what | caught by |
|---|---|---|
| lna_m1_narrow | the LNA's input device at a sixth of its width (S21 8.1-12.6 dB; Lab 0's quarter leaves 15.2 dB at ff, within the limit) | st.verdict (the tester reports the low gain) |
| lna_gate_leak | a defect capacitance (25 x 25 um MiM, about 1.3 pF) from the gate to ground: S21 falls below 15 dB | st.verdict; st.gain_err still passes (the estimate tracks the defect, as the thesis' 0.45 dB) |
| fit_not_zeroed | the detectors' stored fits made on their raw outputs, the RF-off level not subtracted: the zeroed readings (mV) fall far outside the fits (0.6 V and up) | st.gain_err (no gain: NaN) |
| adc_vref_halved | the ADC's reference at 0.75 V (its common mode unchanged), the tester not told: the zeros fall below the ADC's range | st.p1db_err (the tester reads nothing) |
| amp_o1_open | layout: A1's output stage not connected to its net | st.lvs |
| amp_m2_spacing | layout: a metal2 sliver 0.10 um from a track | st.drc |

A tester that skips the zero reading (maps the raw codes) is the other way to leave the readings
unzeroed. In this chain the interface removes the detectors' RF-off level on chip (CDS); what
is left is its 0.35 V pedestal, the same in both readings of the gain, which moves the gain by
only 0.03-0.46 dB (the gain row would pass) but the P1dB by 3.6-4.4 dB (the sweep's readings
are 40-160 codes against a 58-code pedestal): tests/test_lab04.py runs that tester, in the
sandbox, on the reference's codes.

```
cp -r labs/04_self_test/template mydesign
python -m anabist grade 04 --design mydesign        # short form; exit 0 when every row passes
python -m anabist grade 04 --form full              # every corner, extracted views, transistor-level end to end
python -m anabist faults 04
python -m anabist datasheet 04
```

## Layout (reference)

st_amp is one row of transistors, a routing channel with one metal2 track per net, a row of
resistors (turned) and a row of MiMs; every terminal reaches its track on its own metal3 column
(MiM plates on metal4): 207 x 67 um. st_att: the two MiMs and RB, 26 x 17 um. DRC 0, LVS match.

## Reference results (short form; datasheet.md has every figure)

| corner | S21 on the chip | estimate | error | P1dB (tones) | estimate | error | verdict |
|---|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 18.82 dB | 18.86 dB | +0.05 dB | -13.85 dBm | -13.58 dBm | +0.28 dB | pass |
| ss 1.62 V 125 C | 18.32 dB | 18.46 dB | +0.14 dB | -13.86 dBm | -14.05 dBm | -0.19 dB | pass |
| ff 1.98 V -40 C | 20.05 dB | 20.27 dB | +0.22 dB | -15.47 dBm | -14.92 dBm | +0.55 dB | pass |

- Gain over 30 mismatch seeds (tt_mm): worst 0.18 dB, mean 0.10 dB.
- The issue's goals: gain within 0.3 dB at every corner and seed: met (0.22 dB, ff; 0.18 dB
  over mismatch; the thesis: 0.73 dB worst over corners). P1dB within 0.5 dB: not met at ff
  (0.55 dB; tt 0.28, ss 0.19). What is left is the detectors' one tt fit: at
  ff the output channel (attenuator and detector) reads 0.33 dB high at the small levels and
  0.58 dB high at the knee (the unquantised readings alone give +0.59 dB). A 7 x 7 / 13.5 x 13.5 um
  attenuator (its ratio less sensitive to the detector's input capacitance) brought the
  unquantised figure to +0.64 dB unweighted (from +0.89) but raised st.ds21 to 0.19 dB at ss:
  not taken.
- Verdicts: the good LNA passes at every corner; the narrowed LNA (S21 8.1-12.6 dB) and the
  leaky gate (10.5-13.5 dB) fail at every corner, the leaky one's gain tracked within 0.6 dB.
- End to end against the composition: within 0.26 LSB at the ADC's input (codes equal at tt,
  the zero one code apart at ss and ff, with 0.1 mV between the two simulations).
- Interface: gains 3.83 / 15.20 / 59.79 (t1 / t4 / t16), pedestal 0.35 V (code 58-61); stress
  1.98 V at ff (a gate driven to the rail, nothing beyond), no junction forward biased.
- Layout: st_amp 207 x 67 um, st_att 26 x 17 um: 0.0142 mm2, DRC 0, LVS match.
- Run time on 2 cores: the short-form grade about 6 minutes (the RF benches 50-60 s a corner,
  the end-to-end decks 40-75 s, Monte Carlo 3 x 20 s); each LNA or fit fault 1-2 minutes, the
  ADC fault 3-4 (it needs the sweep).
