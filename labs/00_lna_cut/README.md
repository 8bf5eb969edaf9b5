# 00 — The LNA under test (circuit under test of every later lab)

A source-degenerated, inductively matched cascode LNA at 2.1 GHz in SKY130 at 1.8 V. It is
not a graded student lab: Labs 1 and 2 load it (Lab 1 injects its test current at the gate
node `g`; Lab 2's detector watches `out`), and the self-test lab estimates its gain.

```
 port1 50 Ohm -- Cc -- Lg --+-- g                     vdd --- Ld ---+--- out -- Co -- port2 50 Ohm
                            |   |                                    |
             (board, ideal) |  XM1 (W=240, 48 x 5 um) -- XM2 cascode (gate = vdd) --+
                            |   |  s -- Ls -- gnd        XRL1||XRL2 600 Ohm across Ld
   IREF 208 uA -> XMB (1:24 mirror, 5 um fingers) -- XRB 16.9 kOhm --> g ; XCB 1.6 pF on the mirror node
                 XCEX 400 fF between g and s (lowers the input Q)
```

On chip (`reference/lna_cut.spice`): nfet_01v8, res_high_po, cap_mim_m3_1 only. On the
board (`reference/offchip.spice`, ideal, bench only and the same at every corner): Cc = 10 pF,
Lg = 8 nH, Ls = 0.75 nH, Ld = 8.5 nH, Co = 0.6 pF (an L-match with Ld showing about 370 Ohm
to the drain) and IREF = 208 uA.

## Hand analysis (tt, Id = 5.1 mA, Vgs = 0.82 V)
- gm = 57 mS, Cgs = 131 fF, Cgg = 180 fF: the device alone has omega_T = gm/Cgg = 3.2e11 rad/s (fT about 51 GHz).
- Cex = 400 fF lowers the input Q: Ct = Cgs + Cex = 531 fF by hand, about 710 fF seen at `g` (Miller Cgd, overlap, Cgb),
  so omega_T,eff = gm/Ct = 8.1e10 rad/s and omega_T/omega_0 = 6.1.
- Re(Zin) = gm Ls / Ct = 60 Ohm by hand (44.6 Ohm simulated: the RF gm is lower); Lg + Ls resonate Ct at
  1/sqrt(8.75 nH x 663 fF) = 2.09 GHz.
- Q_in = 1/(omega_0 Ct (Rs + Re Zin)) = 1.1: deliberately low. Without Cex it would be 3-5 and Lg 20-40 nH.
- Gm = omega_T/(2 omega_0 Rs) = 61 mS; the drain load is 600 Ohm || 370 Ohm = 229 Ohm, so
  S21 = 2 Gm Rd sqrt(50/370) = 20 dB by hand, 18.7 dB simulated.
- NF = 1 + gamma gm Rs (omega_0/omega_T)^2: 0.3 dB from M1 alone, 0.66 dB simulated (ideal board inductors;
  with Q = 30 inductors about 1.0-1.2 dB).
- Zgate = (Rs + j omega Lg + 1/(j omega Cc)) || Zin is a parallel resonance of Q about 1.1: about 120 Ohm and near-real at
  2.1 GHz, within +/-18 degrees over 1.7-2.5 GHz. This is what Lab 1's current divider sees.
- The bias comes from a reference current through a mirror, not a fixed gate voltage, so gm and the phase of
  Zin hold over corners; the 600 Ohm across Ld keeps the amplifier unconditionally stable (K > 1, 0.1-20 GHz).

## Benches and rows
`benches/lna.spice.j2` does everything at one corner in one ngspice session: operating point
(supply power, reference included), AC S11/S21 from 50 Ohm ports, Zgate by a 1 A AC current
injected at `g`, `.noise` NF (load resistor noiseless), and P1dB from 23 single-tone transients
(fundamental by a DFT over 16 whole periods after 16 periods of settling).

```
python -m anabist grade 00            # short form: tt/1.8 V/27 C, ss/1.62 V/125 C, ff/1.98 V/-40 C
python -m anabist grade 00 --form full
python -m anabist datasheet 00        # datasheet.md and build/00_lna_cut/plots/lna_cut.png
```
Rows: `lna.s21 >= 15 dB`, `lna.s11 <= -10 dB`, `lna.nf <= 3 dB`, P1dB, power and Zgate noted
(specs/table.csv). Planted faults (`python -m anabist faults 00`) show that the checker rejects a
narrowed M1, a shorted Ls and a missing pin.
