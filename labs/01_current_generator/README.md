# 01 — RF test-current generator with a matched-capacitor current divider

You design, simulate and lay out the block that lets the LNA of Lab 00 be tested with a
current instead of a matched 50 Ohm source (2007 thesis, section IV.3, Fig. 44, equations
(18)-(20), Tables XV and XVI). A small on-chip RF voltage `vtest` drives a transistor; its
drain current is split by two matched capacitors: a part `itest` goes into the LNA's gate,
a known fraction `im` through a small resistor R1 whose voltage a power detector can read.
Because the split is set by a capacitor *ratio*, `itest = im / (C1/C2)` holds over process,
supply and temperature: measuring `v(m)` tells you the test current.

The thesis reached im/itest = 1.87-1.90 (6.5 % off its ideal 2), |Ztest| = 1.22 kOhm at
2.1 GHz and 1.07 kOhm at 2.4 GHz, in 0.002 mm2 (UMC 0.13 um, 1.2 V). Here: SKY130, 1.8 V,
and the brief asks for 7 %, 1 kOhm and 0.002 mm2. The reference does better (see the end).

## The circuit

```
                       vdd
                        |
                       R2 (res_high_po_1p41)               C1 = n1 units     m          R1 (5p73)
   in --||-- ga ----|[ Ma  (nfa x wfa, L=0.15)  ]-- x --+-----||-------------+----/\/\---- vss
         CIN  |          |                             |                      \-> pin m: detector, im = v(m)/R1
              RB         vss                           +-----||------------------ out --> LNA gate g (Zgate)
              |                                         C2 = n2 units               itest
   ib --------+---- Mb (diode, nfb x wfa)   IREF = 62.5 uA into ib; Ma mirrors it 8:1
```

`.subckt current_generator in out m vdd vss ib` (reference/generator.spice), kit devices only:
nfet_01v8, res_high_po (any width variant), cap_mim_m3_1. The MiM bottom plates (metal3) of
the divider sit on `x`, their top plates on `m` and `out`, so that the plates the LNA and R1
see are the quiet ones. Ideal elements exist only in the benches: the LNA's board
(labs/00_lna_cut/reference/offchip.spice), the supplies, IREF and the test signal.

Reference sizes: MiM unit 3 x 3 um (n1 = 2, n2 = 1: C1 = 39.7 fF, C2 = 19.85 fF), CIN 8 x 8 um
(133 fF), Ma 8 fingers of 2.5 um (W = 20 um), Mb 1 finger of 2.5 um, R1 = res_high_po_5p73
L = 1 um (129 Ohm), R2 = res_high_po_1p41 L = 6.6 um (1.8 kOhm), RB = res_high_po_0p35
L = 3 um (3.9 kOhm), IREF = 62.5 uA.

## Hand analysis (tt, 1.8 V, 27 C)

**Divider ratio, equation (18).** The two branches hang from the same node x, so

    im / itest = |1/(jwC2) + Zgate| / |1/(jwC1) + R1|

With C1 = 2 C2 and X2 = 1/(w C2), writing Zgate = Rg + jXg and keeping first-order terms,

    im/itest / 2 - 1  ~=  -Xg / X2  +  (Rg^2 + Xg^2 - 4 R1^2) / (2 X2^2)

- X2 = 4718 / 3819 / 3208 Ohm at 1.7 / 2.1 / 2.5 GHz for C2 = 19.85 fF (X1 = X2/2).
- The LNA's gate network is a low-Q parallel resonance: |Zgate| = 114 / 124 / 117 Ohm with a
  phase of +12.7 / -3.0 / -13.9 degrees (tt), so Xg = +25 / -6.5 / -28 Ohm.
- First term: -Xg/X2 = -0.53 / +0.17 / +0.88 %. The phase of Zgate across the band is the
  error; it falls as 1/X2, i.e. as C2 gets smaller. With the thesis' 81 fF (X2 = 935 Ohm at
  2.1 GHz) the same Zgate would give -2.7 .. +3.6 %.
- Second term: with R1 = 129 Ohm it is -0.12 / -0.18 / -0.26 %: R1 matters only to second
  order once X2 >> |Zgate|, and R1 = |Zgate|/2 would null it. We take R1 a little above
  |Zgate|/2 (one 5.73 um wide square of poly) because its negative offset trims the positive
  error at the top of the band and doubles v(m) for the detector.
- Sum (the datasheet evaluates the exact eq. (18) with the simulated Zgate): -0.65 / -0.01 /
  +0.61 % at tt; the simulated schematic gives -0.66 / -0.02 / +0.60 %.
- R1 is a poly resistor (+-20 % over corners): as in the thesis, the test first measures it at
  DC (force 10 uA into m, read v(m)); the benches do the same and take im = v(m)/R1.

**Unit capacitors.** The kit models a MiM as 2 fF/um2 on (w + 0.15)(l + 0.15) (sky130's
`sw_cap_mim_dw`). Two 3 x 3 units give exactly twice one unit; a single 4.24 x 4.24 cap of
"double area" gives 38.6 fF, a ratio of 1.945 (-2.8 %) before anything else. Each unit is a
separate instance so that the Monte Carlo draws its mismatch separately (`m=2` would copy
one draw). Mismatch: sigma(C)/C = 0.47 %/sqrt(area/um2) = 0.15 % per unit, 0.18 % on C1/C2;
the 30-seed Monte Carlo finds 0.19 %.

**Output impedance, equation (20).**

    Ztest ~= 1/(jwC2) + [ (1/(jwC1) + R1) || R2 || roa || 1/(jwCp) ]

At 2.4 GHz: 1/(wC2) = 3342 Ohm; R2 = 1.8 kOhm, roa = 1/gds = 3.65 kOhm (0.51 mA, Vds 0.88 V),
1/(wC1) + R1 = 129 - j1671 Ohm, Cp ~ 10 fF: |Ztest| = 3.96 kOhm by hand, 3.86 kOhm simulated
(schematic), 3.41 kOhm after extraction (the plates' and wires' capacitance to ground). The
small C2 that makes the ratio accurate also makes Ztest high: 30 x |Zgate|, so the idle
generator barely touches the LNA (S21 moves < 0.07 dB, S11 by a vector of < 0.035).

**Bias and headroom at 1.8 V.** IREF = 62.5 uA into Mb, mirrored 8:1: Id(Ma) = 0.51 mA,
gm = 5.1 mS, Vgs = 0.84 V, Vdsat = 0.11 V (0.16 V at ss/125 C). V(x) = 1.8 - 0.51 mA x 1.8 kOhm
= 0.88 V at tt, 0.70 V at ss/1.62 V, 1.03 V at ff/1.98 V. Supply current 0.57 mA with IREF
(1.0 mW). By hand Ma leaves saturation after a supply drop of V(x) - Vdsat = 0.77 V (tt), 0.55 V
(ss); the simulator's 1-dB headroom is only 0.43 / 0.38 V, because a 0.15 um device's output
resistance collapses well before Vds reaches Vdsat (gds grows, Zx = R2 || ro || ... shrinks).

**Test current.** gtest = itest/vtest ~= k_in gm |Zx| / |1/(jwC2) + Zgate| with
k_in = CIN/(CIN + Cgg) = 133/(133 + 15) = 0.90 and |Zx| = 790 Ohm (R2 || ro || both branches):
0.95 mS by hand at 2.1 GHz, 0.80 mS simulated (RB and the mirror load ga; the RF gm is lower).
A -15 dBm (56 mV) test signal gives itest = 45 uA, 5.6 mV at the gate and 12 mV on R1.

**Area.** MiM: 3 units of 9 um2 and CIN 64 um2; with the transistors, the three resistors and
the wiring the cell is 30.2 x 15.6 um = 0.00047 mm2.

## Rows (specs/table.csv, block `current_generator`)

| row | what | limit |
|---|---|---|
| cg.ratio_err | max abs(im/itest / (n1/n2) - 1) over 1.7-2.5 GHz | <= 7 % (brief) |
| cg.zout | min abs(Zout) over 1.7-2.4 GHz | >= 1 kOhm (brief) |
| cg.area | layout bounding box | <= 0.002 mm2 (brief) |
| cg.gtest | itest/vtest at 2.1 GHz into the LNA gate | >= 0.5 mS |
| cg.idd | supply current with IREF, no RF | <= 1 mA |
| cg.headroom | supply drop before gtest falls 1 dB | >= 0.1 V |
| cg.lna_ds11 | abs(S11 with - S11 without) (complex), 2.1 GHz, generator idle | <= -20 dB |
| cg.lna_ds21 | abs(S21 change), 2.1 GHz, generator idle | <= 0.2 dB |
| cg.ratio_mc | abs(mean) + 3 sigma of the ratio error over the band, tt_mm | <= 7 % |
| cg.drc | Magic `drc(full)` errors | 0 |
| cg.lvs | netgen LVS problems (0 = match uniquely, sizes included) | 0 |

Every electrical row is measured on the schematic, the C-extracted and the RC-extracted
layout at tt/1.8 V/27 C, ss/1.62 V/125 C and ff/1.98 V/-40 C (the short form), the Monte Carlo
on the schematic and the RC-extracted view. The extracted views are simulated only when
LVS matches.

## Benches

- `benches/generator.spice.j2`, one ngspice session per corner and view: circuit A (LNA with
  the generator on its gate), B (LNA alone), C (generator alone with 1 A AC into out).
  Operating point (supply current), R1 at DC, one AC sweep 1.5-2.7 GHz for the S-parameters
  of A and B (generator idle: biased, no RF) and Zout of C, one AC sweep with 1 V on `in` for
  im = v(m)/R1 and itest = i(VIT) (a 0 V probe between out and the gate), then 33 single-point
  AC runs while the generator's supply drops in 25 mV steps (headroom). The view is one
  `.include`.
- `benches/mc.spice.j2`: circuit A at tt_mm; each seed: `setseed`, `reset`, R1 at DC, AC sweep
  1.7-2.5 GHz, the ratio error echoed in ppm.

## Tasks

1. Hand analysis first: choose C2 from the error budget (-Xg/X2 at the band edges, Zgate from
   `python -m anabist datasheet 00`), then R1, then Ma, R2 and IREF for gtest and headroom.
   Write down your numbers; the datasheet prints equation (18) beside the simulation.
2. Copy the template and fill in every `?` of `generator.spice`.
3. Grade the schematic (the layout rows fail until step 4, the schematic rows are measured).
4. Write `layout.py`: `tcl(params)` returns the Magic Tcl body, written with the course's
   writer `anabist.drawing.Tcl` (the reference uses the same). Place each device with
   `t.device(...)`, which calls the kit's generator `magic::gencell_makecell` (its `w` is one
   finger's width), wire with `t.box`/`t.hwire`/`t.vwire`/`t.via`, add the six pins with
   `t.pin`. Draw the
   divider as identical unit cells on one metal3 plate, with the same metal4 stub on each top
   plate and the same neighbours (a dummy strip at the end); keep the `m` wiring away from the
   plates (the reference's first version, with the m bar 1.6 um above the plates, had 0.3 fF
   more x-to-m coupling and a +0.9 % ratio offset after extraction; 5 um cut it to +0.3 %).
5. Iterate until every row passes after RC extraction; explain any gap between your hand
   numbers, the schematic and the extracted views.

```
cp -r labs/01_current_generator/template mydesign
python -m anabist grade 01 --design mydesign          # short form; exit 0 when every row passes
python -m anabist grade 01 --design mydesign --mc 500 # more Monte Carlo seeds
python -m anabist faults 01                           # the faults the checker must reject
python -m anabist grade 01 --fault x_open             # see one rejected
python -m anabist datasheet 01                        # reference datasheet and plots (build/)
```

Everything the checker writes (decks, logs, Magic views, extracted netlists, plots) goes to
`build/01_current_generator/`.

## Planted faults

| fault | what | caught by |
|---|---|---|
| c2_halved | C2 at half its area in the schematic | cg.ratio_err (about 90 %) |
| r1_mis_sized | R1 drawn 1.5 um long in the layout | cg.lvs (property error; the DC-calibrated ratio cannot see it) |
| x_open | the via from Ma's drain bar to R2 left out | cg.lvs |
| x_vss_short | a metal2 bridge from x to vss | cg.lvs |
| m2_spacing | Ma's drain bar widened to 0.1 um from its source bar | cg.drc (met2.2) |

## Reference results (short form, see datasheet.md)

- im/itest error over 1.7-2.5 GHz: schematic 0.66-0.86 %, after RC extraction 0.55-1.30 %
  (worst ss, 2.5 GHz); +0.30 % at 2.1 GHz typical after RC extraction. Monte Carlo (pex_rc,
  30 seeds): abs(mean) + 3 sigma = 1.55 % (1.50 % with 500 seeds). The thesis: 5-6.5 %.
- |Zout| >= 3.36 kOhm up to 2.4 GHz at every corner and view (thesis 1.07 kOhm at 2.4 GHz).
- gtest 0.63-0.93 mS, 0.54-0.62 mA, headroom >= 0.38 V, LNA S21 change <= 0.07 dB.
- 30.2 x 15.6 um = 0.00047 mm2, DRC clean, LVS match uniquely.
