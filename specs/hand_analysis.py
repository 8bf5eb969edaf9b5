"""Release 1 milestone: the hand analysis behind every row of specs/table.csv.

``python -m anabist hand-analysis`` runs this file and rewrites specs/hand_analysis.md. It uses
numpy only (no simulator): kit figures are read from the model files under $PDK_ROOT and cited
with file and line; design figures from the reference netlists; everything else is an
assumption stated where it is used (A1, A2, ...). The output is deterministic: the same kit
and designs give the same document byte for byte.

Each row gets the figure a careful designer expects, and a status: ``confirmed`` (the limit
stands) or ``revised`` (a new limit, with the analysis behind it). The statuses must agree
with the ``reason`` column of the table (its first word), which the milestone wrote once.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anabist import LABS, SPECS, AnabistError, pdk, spec
from anabist.lab import read_params

OUT = SPECS / "hand_analysis.md"
K_B = 1.380649e-23
EPS_OX = 3.9 * 8.854e-12
F0 = 2.1e9
BAND = np.array([1.7e9, 2.1e9, 2.5e9])
RS = 50.0


@dataclass
class Expect:
    row: str
    figure: str      # what the hand analysis predicts, with its unit
    status: str      # confirmed | revised
    why: str         # one line; the section above it holds the analysis


class Doc:
    def __init__(self) -> None:
        self.lines: list[str] = []
        self.expects: dict[str, Expect] = {}
        self.cites: list[tuple[str, str, str]] = []

    def h(self, text: str) -> None:
        self.lines += ["", text, ""]

    def p(self, *text: str) -> None:
        self.lines += list(text)

    def kit(self, label: str, relpath: str, name: str, after: str | None = None, unit: str = "") -> float:
        value, where = pdk.model_param(relpath, name, after)
        self.cites.append((label, f"{name} = {value:.6g}{' ' + unit if unit else ''}", where))
        return value

    def cite(self, label: str, value: str, where: str) -> None:
        self.cites.append((label, value, where))

    def expect(self, row: str, figure: str, status: str, why: str) -> None:
        if status not in ("confirmed", "revised"):
            raise ValueError(status)
        self.expects[row] = Expect(row, figure, status, why)


def f3(x: float) -> str:
    return f"{x:.3g}"


def db(x: float) -> float:
    return 20 * math.log10(abs(x))


def par(*z):
    return 1 / sum(1 / np.asarray(v, dtype=complex) for v in z)


# ---------------------------------------------------------------- kit figures
class Kit:
    """The kit figures every section uses, read once and cited."""

    def __init__(self, d: Doc) -> None:
        g, c, r = "continuous/models_global.spice", "continuous/parameters_cap_nom.spice", \
            "continuous/parameters_res_nom.spice"
        self.tox = d.kit("thin-oxide thickness", g, "sw_tox_lv_nom", unit="m")
        self.cox = EPS_OX / self.tox                                    # F/m2
        nfet = r"subckt\s+sky130_fd_pr__nfet_01v8\s"
        self.cgso = d.kit("nfet_01v8 gate-source overlap", "continuous/models_fet.spice", "cgso", nfet, "F/m")
        self.cgdo = d.kit("nfet_01v8 gate-drain overlap", "continuous/models_fet.spice", "cgdo", nfet, "F/m")
        self.avt = d.kit("nfet_01v8 Vth mismatch", g, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", unit="V.um")
        self.ca = d.kit("MiM area capacitance", c, "sw_cap_mim_ca", unit="F/um2")
        self.dw = d.kit("MiM edge growth (w, l + dw)", c, "sw_cap_mim_dw", unit="m") * 1e6  # um
        self.amim = d.kit("MiM mismatch (local)", g, "sw_mm_cmim", unit="1/sqrt(um2)")
        self.rs = d.kit("res_high_po sheet resistance", r, "sw_sky130_fd_pr__res_high_po_rs", unit="Ohm/sq")
        self.rhead = d.kit("res_high_po head (contacts)", "continuous/models_resistors.spice", "rhead_ps",
                           r"subckt\s+sky130_fd_pr__res_high_po\s", "Ohm.um")
        self.ares = d.kit("res_high_po mismatch", g, "sw_mm_sky130_fd_pr__res_high_po", unit="1/sqrt(um2)")
        tech = pdk.kit() / "libs.tech" / "magic" / "sky130A.tech"
        text = tech.read_text().splitlines()
        self.rules = {}
        for rule, pat in (("capm.1", r"^\s*width \*mimcap (\d+)"), ("capm.2a", r"^\s*spacing \*mimcap \*mimcap (\d+)")):
            n, m = next((i, re.match(pat, ln)) for i, ln in enumerate(text, 1) if re.match(pat, ln))
            self.rules[rule] = int(m.group(1)) / 1000                    # nm -> um
            d.cite(f"MiM {'minimum width' if rule == 'capm.1' else 'spacing'} ({rule})",
                   f"{self.rules[rule]:g} um", f"libs.tech/magic/sky130A.tech:{n}")
        self.brief_amim = 0.028     # the brief's MiM matching figure, 2.8 %.um (issue 5)

    def mim(self, w: float, l: float) -> float:
        """MiM capacitance (F) of a w x l um plate: the kit models area only, on (w+dw)(l+dw)."""
        return self.ca * (w + self.dw) * (l + self.dw)

    def rpoly(self, w: float, l: float) -> float:
        """res_high_po (Ohm): the contact heads (one lumped term) plus the body, as the kit's subckt has it."""
        return self.rhead / (w + 0.1558) + self.rs * (l + 0.247) / w


# ---------------------------------------------------------------- 00: the LNA under test
GM_ID = 11.0     # A1: gm/Id of the LNA's input device, moderate inversion (Vov about 0.1 V)
GAMMA = 1.0      # A2: channel-noise factor of a 0.15 um device (2/3 long-channel, about 1 here)
VGS2 = 0.82      # A3: Vgs of the cascode at 5 mA (the input device's, scaled by W)


class Lna:
    """Hand model of labs/00_lna_cut: the device, the board's L/C and 50 Ohm ports."""

    def __init__(self, kit: Kit) -> None:
        ref = LABS / "00_lna_cut" / "reference"
        p, b = read_params(ref / "lna_cut.spice"), read_params(ref / "offchip.spice")
        self.p, self.b = p, b
        w1, w2, l = p["wf"] * p["nf1"] * 1e-6, p["wf"] * p["nf2"] * 1e-6, 0.15e-6
        self.id = b["iref"] * p["nf1"] / 2                      # 1:nf1/2 mirror (2-finger diode)
        self.gm = GM_ID * self.id
        self.cgs = 2 / 3 * w1 * l * kit.cox + w1 * kit.cgso
        self.cgd = w1 * kit.cgdo * (1 + w1 / w2)                # Miller: gain to d1 is gm1/gm2
        self.cex = kit.mim(p["cex"], p["cex"])
        self.ct = self.cgs + self.cgd + self.cex
        self.rload = kit.rpoly(1.41, p["rll"]) / 2              # XRL1 || XRL2 across Ld
        self.rp = RS * (1 + (1 / (2 * math.pi * F0 * b["co"] * RS)) ** 2)   # Co + 50 Ohm as a shunt R

    def zs(self, f):
        w = 2 * np.pi * f
        return RS + 1j * w * self.b["lg"] + 1 / (1j * w * self.b["cc"])

    def zin(self, f):
        w = 2 * np.pi * f
        return self.gm * self.b["ls"] / self.ct + 1j * w * self.b["ls"] + 1 / (1j * w * self.ct)

    def gain(self, f, zshunt=None):
        """(S21, S11) with an optional impedance zshunt from the gate to ground."""
        w = 2 * np.pi * f
        zp = self.zin(f) if zshunt is None else par(self.zin(f), zshunt)
        zlook = zp + 1j * w * self.b["lg"] + 1 / (1j * w * self.b["cc"])
        s11 = (zlook - RS) / (zlook + RS)
        ibranch = zp / (self.zs(f) + zp) / self.zin(f)          # device-branch current per volt of source
        gm_eff = self.gm * ibranch / (1j * w * self.ct)
        rd = par(self.rload, self.rp).real
        s21 = 2 * gm_eff * rd * math.sqrt(RS / self.rp)
        return s21, s11

    def zgate(self, f):
        return par(self.zs(f), self.zin(f))


def lna_section(d: Doc, kit: Kit) -> Lna:
    m = Lna(kit)
    p, b = m.p, m.b
    s21, s11 = m.gain(F0)
    wt = m.gm / m.ct
    nf = 10 * math.log10(1 + GAMMA * m.gm * RS * (2 * math.pi * F0 / wt) ** 2)
    zg = m.zgate(BAND)
    ph = np.degrees(np.angle(m.zgate(np.linspace(1.7e9, 2.5e9, 81))))
    vdd = 1.8
    power = vdd * (m.id + b["iref"]) * 1e3
    # P1dB: the drain may swing down to V(d1) + Vdsat2 = (vdd - Vgs2) + 2/(gm/Id); the output
    # saturates at that amplitude through the Co L-match. Output 1 dB compression about 1 dB
    # below Psat, where the gain is 1 dB down: Pin,1dB = (Psat - 1) - (G - 1) = Psat - G.
    vswing = vdd - (vdd - VGS2 + 2 / GM_ID)
    psat = 10 * math.log10(vswing ** 2 * RS / m.rp / (2 * RS) / 1e-3)
    p1db = psat - db(s21)
    d.h("## 00 — LNA under test")
    d.p(f"Design: M1 W = {p['wf'] * p['nf1']:g} um (L = 0.15), cascode W = {p['wf'] * p['nf2']:g} um, "
        f"Cex {p['cex']:g} x {p['cex']:g} um, IREF {b['iref'] * 1e6:g} uA into a 1:{p['nf1'] / 2:g} mirror; "
        f"board Lg = {b['lg'] * 1e9:g} nH, Ls = {b['ls'] * 1e9:g} nH, Cc = {b['cc'] * 1e12:g} pF, Co = {b['co'] * 1e12:g} pF.",
        "",
        f"- Id1 = {m.id * 1e3:.2f} mA; gm = gm/Id x Id = {m.gm * 1e3:.1f} mS (A1: gm/Id = {GM_ID:g} /V).",
        f"- Cgs = 2/3 W L Cox + W cgso = {m.cgs * 1e15:.0f} fF; Miller Cgd = W cgdo (1 + W1/W2) = {m.cgd * 1e15:.0f} fF; "
        f"Cex = Ca (w + dw)^2 = {m.cex * 1e15:.0f} fF; Ct = {m.ct * 1e15:.0f} fF.",
        f"- omega_T,eff = gm/Ct = {wt:.3g} rad/s; Re(Zin) = gm Ls / Ct = {m.gm * b['ls'] / m.ct:.1f} Ohm; "
        f"series resonance of Lg + Ls with Ct (and Cc) at "
        f"{1 / (2 * math.pi * math.sqrt((b['lg'] + b['ls']) * m.ct * b['cc'] / (m.ct + b['cc']))) / 1e9:.2f} GHz.",
        f"- Drain load: {m.rload:.0f} Ohm (two res_high_po_1p41) || {m.rp:.0f} Ohm (50 Ohm through the Co L-match): "
        f"S21 = 2 Gm Rd sqrt(50/Rp) = {db(s21):.1f} dB; S11 = {db(s11):.1f} dB at 2.1 GHz.",
        f"- NF = 1 + gamma gm Rs (omega_0/omega_T)^2 = {nf:.2f} dB (A2: gamma = {GAMMA:g}; ideal board inductors).",
        f"- Output swing {vswing:.2f} V at the drain gives Psat = {psat:.1f} dBm at port 2, so input P1dB is about "
        f"{p1db:.0f} dBm (a bound from the output swing; gm compression at the input comes later).",
        f"- Supply power {power:.1f} mW (reference current included).",
        f"- Zgate = (Rs + j w Lg + 1/(j w Cc)) || Zin: {abs(zg[0]):.0f} / {abs(zg[1]):.0f} / {abs(zg[2]):.0f} Ohm at "
        f"1.7 / 2.1 / 2.5 GHz, phase within {np.max(np.abs(ph)):.0f} deg over 1.7-2.5 GHz.")
    d.expect("lna.s21", f"{db(s21):.1f} dB", "confirmed", "hand S21 clears 15 dB by several dB")
    d.expect("lna.s11", f"{db(s11):.1f} dB", "confirmed", "Re(Zin) near 50 Ohm and the resonance near 2.1 GHz")
    d.expect("lna.nf", f"{nf:.2f} dB", "confirmed", "inductively degenerated input; 3 dB leaves room for real inductors")
    m.p1db = p1db
    d.expect("lna.p1db", f"about {p1db:.0f} dBm", "confirmed", "noted: the self-test needs it, no limit")
    d.expect("lna.power", f"{power:.1f} mW", "confirmed", "noted")
    d.expect("lna.zgate", f"{abs(zg[1]):.0f} Ohm", "confirmed", "noted: the Lab 1 divider's load")
    d.expect("lna.zgate_phase", f"{np.max(np.abs(ph)):.0f} deg", "confirmed", "noted: drives the Lab 1 ratio error")
    return m


# ---------------------------------------------------------------- 01: the test-current generator
LAMBDA = 0.5     # A4: channel-length modulation of a 0.15 um nfet near Vds 0.9 V, 1/V
CP_X = 10e-15    # A5: parasitic capacitance on the divider node x (Ma's drain, R2, wiring)


def generator_section(d: Doc, kit: Kit, lna: Lna) -> dict:
    g = read_params(LABS / "01_current_generator" / "reference" / "generator.spice")
    cu = kit.mim(g["wu"], g["lu"])
    c1, c2 = g["n1"] * cu, g["n2"] * cu
    ideal = g["n1"] / g["n2"]
    r1, r2, rb = kit.rpoly(5.73, g["lr1"]), kit.rpoly(1.41, g["lr2"]), kit.rpoly(0.35, g["lrb"])
    f = np.linspace(1.7e9, 2.5e9, 81)
    w = 2 * np.pi * f
    zg = lna.zgate(f)
    ratio = np.abs(1 / (1j * w * c2) + zg) / np.abs(1 / (1j * w * c1) + r1)
    err = 100 * (ratio / ideal - 1)
    x2 = 1 / (2 * np.pi * BAND * c2)
    zgb = lna.zgate(BAND)
    first = -100 * zgb.imag / x2
    second = 100 * (np.abs(zgb) ** 2 - 4 * r1 ** 2) / (2 * x2 ** 2)
    # mismatch of C1/C2: n1 and n2 separate unit instances
    au = (g["wu"] + kit.dw) * (g["lu"] + kit.dw)
    sig_kit = 100 * kit.amim / math.sqrt(au) * math.sqrt(1 / g["n1"] + 1 / g["n2"])
    sig_brief = 100 * kit.brief_amim / math.sqrt(au) * math.sqrt(1 / g["n1"] + 1 / g["n2"])
    # one capacitor of double drawn area instead of two units: the dw edge does not double
    side = math.sqrt(g["n1"] * g["wu"] * g["lu"])
    single = 100 * (kit.mim(side, side) / c2 / ideal - 1)
    # bias and output impedance, equation (20)
    ida = g["iref"] * g["nfa"] / g["nfb"]
    gm = GM_ID * ida
    roa = 1 / (LAMBDA * ida)
    f24 = 2.4e9
    w24 = 2 * np.pi * f24
    zx = par(1 / (1j * w24 * c1) + r1, r2, roa, 1 / (1j * w24 * CP_X))
    ztest = abs(1 / (1j * w24 * c2) + zx)
    wzs = 2 * np.pi * np.linspace(1.7e9, 2.4e9, 71)
    zmin = np.min(np.abs(1 / (1j * wzs * c2) + par(1 / (1j * wzs * c1) + r1, r2, roa, 1 / (1j * wzs * CP_X))))
    # test current: the input coupling divides with Ma's gate; x drives both branches
    wa = g["wfa"] * g["nfa"] * 1e-6
    cgg = 2 / 3 * wa * g["la"] * 1e-6 * kit.cox + 2 * wa * kit.cgso
    cin = kit.mim(g["wcin"], g["wcin"])
    kin = cin / (cin + cgg)
    w0 = 2 * np.pi * F0
    zg0 = lna.zgate(F0)
    zxall = par(r2, roa, 1 / (1j * w0 * CP_X), 1 / (1j * w0 * c1) + r1, 1 / (1j * w0 * c2) + zg0)
    gtest = kin * gm * abs(zxall) / abs(1 / (1j * w0 * c2) + zg0)
    idd = (ida + g["iref"]) * 1e3
    vx = {v: v - ida * r2 for v in (1.8, 1.62)}
    vdsat = 2 / GM_ID
    head = vx[1.62] - vdsat
    # the idle generator seen from the LNA's gate: Ztest from the gate to ground
    ztest0 = 1 / (1j * w0 * c2) + par(1 / (1j * w0 * c1) + r1, r2, roa, 1 / (1j * w0 * CP_X))
    s21a, s11a = lna.gain(F0)
    s21b, s11b = lna.gain(F0, ztest0)
    ds21 = abs(db(s21b) - db(s21a))
    ds11 = db(s11b - s11a)
    worst = float(np.max(np.abs(err)))
    mc = worst + 3 * sig_brief
    # area floor: plates with their metal3 surround, CIN, resistors, transistors, then wiring
    sur = 0.14 * 2
    caps = (g["n1"] + g["n2"]) * (g["wu"] + sur) * (g["lu"] + sur) + (g["wcin"] + sur) ** 2
    res = sum((wr + 0.6) * (lr + 2.2) for wr, lr in ((5.73, g["lr1"]), (1.41, g["lr2"]), (0.35, g["lrb"])))
    fets = (g["nfa"] + g["nfb"]) * (g["wfa"] + 0.6) * (g["la"] + 0.6)
    floor = (caps + res + fets) * 1e-6
    d.h("## 01 — Test-current generator (2007 thesis Fig. 44, eqs. (18)-(20))")
    d.p(*([f"Design: unit MiM {g['wu']:g} x {g['lu']:g} um = {cu * 1e15:.2f} fF; C1 = {g['n1']:g} units = {c1 * 1e15:.1f} fF, "
        f"C2 = {g['n2']:g} unit = {c2 * 1e15:.1f} fF (ideal ratio {ideal:g}); R1 = {r1:.0f} Ohm, R2 = {r2:.0f} Ohm, "
        f"RB = {rb:.0f} Ohm (kit resistor model); Ma {wa * 1e6:g} um mirrored {g['nfa'] / g['nfb']:g}:1 from "
        f"IREF = {g['iref'] * 1e6:g} uA; CIN = {cin * 1e15:.0f} fF. Zgate from the LNA hand model above.",
        "",
        "**Ratio, equation (18).** im/itest = |1/(jwC2) + Zgate| / |1/(jwC1) + R1|. With C1 = 2 C2 and "
        "X2 = 1/(w C2), to first order the error is -Xg/X2 + (|Zgate|^2 - 4 R1^2)/(2 X2^2):",
        "",
        "| f | X2 (Ohm) | Zgate (Ohm) | -Xg/X2 | second term | exact eq. (18) |",
        "|---|---|---|---|---|---|"]
        + [f"| {fx / 1e9:.1f} GHz | {x:.0f} | {z.real:.0f}{z.imag:+.0f}j | {a:+.2f} % | {b:+.2f} % | "
           f"{err[np.argmin(np.abs(f - fx))]:+.2f} % |" for fx, x, z, a, b in zip(BAND, x2, zgb, first, second)]
        + ["",
           f"- Worst over 1.7-2.5 GHz: {worst:.2f} % (limit 7 %). The phase of Zgate over the band dominates; it "
           "falls as 1/X2, so a small C2 is the accurate choice. R1 enters at second order only.",
           f"- Mismatch: sigma(C)/C = A/sqrt((w+dw)(l+dw)) per unit, sigma(C1/C2) = A sqrt(1/n1 + 1/n2)/sqrt(unit area): "
           f"{sig_kit:.2f} % with the kit's A = {kit.amim * 100:.2f} %.um, {sig_brief:.2f} % with the brief's "
           f"2.8 %.um. Worst band error + 3 sigma (brief's A) = {mc:.2f} %.",
           f"- Perimeter: the kit models a MiM on (w+dw)(l+dw), an edge term; identical units cancel it, one "
           f"capacitor of double drawn area would be {single:+.2f} % off by itself. Parasitics of the plates hang on x "
           "(bottom plates) and on m/out (top plates); only the top-plate ones enter the ratio.",
           "",
           f"**Output impedance, equation (20)** at 2.4 GHz: 1/(wC2) + [(1/(wC1) + R1) || R2 || roa || Cp] with "
           f"roa = 1/(lambda Id) = {roa:.0f} Ohm (A4: lambda = {LAMBDA:g} /V), Cp = {CP_X * 1e15:.0f} fF (A5): "
           f"|Ztest| = {ztest / 1e3:.2f} kOhm; the lowest over 1.7-2.4 GHz is {zmin / 1e3:.2f} kOhm (limit 1 kOhm).",
           f"- Bias: Id(Ma) = {ida * 1e3:.2f} mA, gm = {gm * 1e3:.1f} mS, V(x) = {vx[1.8]:.2f} V at 1.8 V and "
           f"{vx[1.62]:.2f} V at 1.62 V; Vdsat = 2/(gm/Id) = {vdsat:.2f} V: {head:.2f} V of supply headroom at 1.62 V "
           f"(limit 0.1 V). Supply current {idd:.2f} mA with IREF (limit 1 mA).",
           f"- gtest = k_in gm |Zx| / |1/(jwC2) + Zgate| with k_in = CIN/(CIN + Cgg) = {kin:.2f}: {gtest * 1e3:.2f} mS "
           "(limit 0.5 mS).",
           f"- Idle generator on the LNA gate (Ztest = {abs(ztest0):.0f} Ohm at 2.1 GHz): S21 moves {ds21:.3f} dB "
           f"(limit 0.2 dB), S11 by a vector of {ds11:.1f} dB (limit -20 dB).",
           f"- Area floor: plates with their metal3 surround, resistors and transistors = {floor:.5f} mm2; wiring "
           f"and spacing about double it, {2 * floor:.4f} mm2 (limit 0.002 mm2)."]))
    d.expect("cg.ratio_err", f"{worst:.2f} %", "confirmed",
             "eq. (18) with the LNA's Zgate gives < 1 %; 7 % still admits the thesis' larger C2 (6.5 %)")
    d.expect("cg.zout", f"{zmin / 1e3:.2f} kOhm", "confirmed", "eq. (20): 1/(wC2) dominates, 3x the limit")
    d.expect("cg.area", f"{2 * floor:.4f} mm2", "confirmed", "component floor x 2 for wiring is 5x under 0.002 mm2")
    d.expect("cg.gtest", f"{gtest * 1e3:.2f} mS", "confirmed", "a -15 dBm test tone then gives tens of uA")
    d.expect("cg.idd", f"{idd:.2f} mA", "confirmed", "a self-test block costs little beside the LNA's 5 mA")
    d.expect("cg.headroom", f"{head:.2f} V", "confirmed", "square-law bound; short-channel gds makes it smaller")
    d.expect("cg.lna_ds11", f"{ds11:.1f} dB", "confirmed", "Ztest >> Zgate: the idle generator is a small shunt")
    d.expect("cg.lna_ds21", f"{ds21:.3f} dB", "confirmed", "as above, on the gain")
    d.expect("cg.ratio_mc", f"{mc:.2f} %", "confirmed", "band error + 3 sigma with the brief's 2.8 %.um")
    d.expect("cg.drc", "0", "confirmed", "a rule, not a figure")
    d.expect("cg.lvs", "0", "confirmed", "a rule, not a figure")
    return {"ratio_err": worst, "sigma": sig_brief}


# ---------------------------------------------------------------- 02: the RF power detector
N_SLOPE = 1.4        # A14: weak-inversion slope factor n of the rectifying follower
I_SINK = 15e-6       # A15: follower bias at 27 C (the design's 2 Vgs(diode) - Vgs(sink) over RS)
EPS_ZERO = 10e-6     # A16: what is left of the output offset after the per-die RF-off zero reading
P_SWEEP = np.linspace(-45, 5, 51)     # dBm, available from a 50 Ohm source into the 50 Ohm termination


def detector_curve(pdbm, kcc: float, eps: float) -> np.ndarray:
    """Vdet (V) of a weak-inversion source-follower rectifier: the mean source voltage rises by
    Vt ln I0(a/(n Vt)) for a gate amplitude a (constant bias current), plus an offset eps."""
    vt = K_B * 300.15 / 1.602176634e-19
    a = kcc * np.sqrt(2 * RS * 10 ** (np.asarray(pdbm) / 10) * 1e-3)
    return vt * np.log(np.i0(a / (N_SLOPE * vt))) + eps


def fit_range(pdbm: np.ndarray, vfit: np.ndarray, vdie: np.ndarray, tol: float) -> tuple[float, float]:
    """Pin = cubic(ln Vdet) fitted on the curve vfit, read on a die whose curve is vdie: the
    widest span of the sweep within tol dB, and the worst residual over the top 20 dB."""
    best = 0.0
    for i in range(len(pdbm)):
        for j in range(len(pdbm) - 1, i + 3, -1):
            if pdbm[j] - pdbm[i] <= best:
                break
            c = np.polyfit(np.log(vfit[i:j + 1]), pdbm[i:j + 1], 3)
            res = np.polyval(c, np.log(np.maximum(vdie[i:j + 1], 1e-12))) - pdbm[i:j + 1]
            if np.max(np.abs(res)) <= tol:
                best = pdbm[j] - pdbm[i]
                break
    top = pdbm >= pdbm[-1] - 20
    c = np.polyfit(np.log(vfit[top]), pdbm[top], 3)
    res20 = np.max(np.abs(np.polyval(c, np.log(np.maximum(vdie[top], 1e-12))) - pdbm[top]))
    return best, float(res20)


def detector_section(d: Doc, kit: Kit, lna: Lna) -> dict:
    p = read_params(LABS / "02_power_detector" / "reference" / "detector.spice")
    vt = K_B * 300.15 / 1.602176634e-19
    w1, l1 = p["wf"] * p["nf"], p["lf"]
    cc = kit.mim(p["wcc"], p["wcc"])
    cpar = w1 * 1e-6 * kit.cgdo                      # drain at vdd: Cgd to AC ground; Cgs is bootstrapped
    kcc = cc / (cc + cpar)
    k = kcc ** 2 / (4 * N_SLOPE ** 2 * vt)
    # where the square law ends: ln I0(x) falls 1 dB below x^2/4
    x = np.linspace(0.01, 20, 4000)
    dev = 10 * np.log10(np.log(np.i0(x)) / (x ** 2 / 4))
    x1 = x[np.argmax(dev <= -1)]
    a1 = x1 * N_SLOPE * vt / kcc
    p_sq = 10 * math.log10(a1 ** 2 / (2 * RS) / 1e-3)
    # offsets: two followers of W x L; without the zero reading the offset is the floor
    sig_off = kit.avt / math.sqrt(w1 * l1) * math.sqrt(2)
    v_ideal = detector_curve(P_SWEEP, kcc, 0.0)
    rng_zero, res20_zero = fit_range(P_SWEEP, v_ideal, v_ideal + EPS_ZERO, 1.0)
    rng_half, _ = fit_range(P_SWEEP, v_ideal, v_ideal + EPS_ZERO, 0.5)
    rng_raw, _ = fit_range(P_SWEEP, v_ideal, v_ideal + 3 * sig_off, 1.0)
    # filter: follower output resistance n Vt / I on C1, then R2 C2
    c1, c2 = kit.mim(p["wc1"], p["wc1"]), kit.mim(p["wc2"], p["wc2"])
    r2 = kit.rpoly(0.35, p["lr2"])
    r_sf = N_SLOPE * vt / I_SINK
    f1, f2 = 1 / (2 * math.pi * r_sf * c1), 1 / (2 * math.pi * r2 * c2)
    a_top = kcc * math.sqrt(2 * RS * 10 ** (5 / 10) * 1e-3)
    ripple = a_top * (f1 / F0) * (f2 / F0)
    v_top = float(detector_curve(5.0, kcc, 0.0))
    t_up = 4.6 * (r_sf * c1 + r2 * c2)
    # falling: the follower cuts off and the sink slews C1 and C2 (through R2) down at I; then
    # the tail must come within 1 % of the small final reading (-30 dBm), ln(Vtop/(0.01 Vlow)) taus
    v_low = float(detector_curve(-30.0, kcc, 0.0))
    n_tau = math.log(v_top / (0.01 * v_low))
    t_down = (c1 + c2) * v_top / I_SINK + n_tau * (r_sf * c1 + r2 * c2)
    # input capacitance: CC in series with what the gate sees; Cgs is bootstrapped to (1 - 1/n)
    cgate = cpar + w1 * 1e-6 * kit.cgso * (1 - 1 / N_SLOPE)
    cin = 1 / (1 / cc + 1 / cgate)
    idd = (2 * I_SINK + p["ibias"]) * 1e6
    caps = 2 * ((p["wc1"] + 0.28) ** 2 + (p["wc2"] + 0.28) ** 2) + (p["wcc"] + 0.28) ** 2 + 2 * (p["wcb"] + 0.28) ** 2
    floor = caps * 1e-6
    d.h("## 02 — RF power detector (source-follower rectifier with a replica)")
    d.p(f"Design: follower W/L = {w1:g}/{l1:g} um, CC = {cc * 1e15:.0f} fF, C1 = {c1 * 1e15:.0f} fF, "
        f"C2 = {c2 * 1e15:.0f} fF, R2 = {r2 / 1e3:.1f} kOhm (kit resistor model), IBIAS = {p['ibias'] * 1e6:g} uA; "
        f"the replica is the same cell without RF, Vdet = V(out) - V(ref).", "",
        f"- **Square law.** In weak inversion at constant current the source's mean rises by Vt ln I0(a/(n Vt)) "
        f"for a gate amplitude a, i.e. a^2/(4 n^2 Vt) for small a: k = {k:.2f} /V (A14: n = {N_SLOPE:g}; "
        f"CC divides the input by {kcc:.3f}). The input sees 50 Ohm, a = sqrt(2 x 50 x P): 1 uV at "
        f"{10 * math.log10((1e-6 / k) / (2 * RS) / 1e-3):.0f} dBm, {v_top * 1e3:.0f} mV at +5 dBm.",
        f"- **Where the square law ends**: ln I0(x) falls 1 dB under x^2/4 at x = {x1:.2f}, a gate amplitude of "
        f"{a1 * 1e3:.0f} mV, {p_sq:.1f} dBm; above it the reading turns towards peak detection (a/n), which the "
        "cubic in ln Vdet follows.",
        f"- **Fit residual.** Pin as a cubic of ln(Vdet), fitted on the ideal curve and read on a die that keeps "
        f"the offset left after its RF-off zero reading ({EPS_ZERO * 1e6:g} uV, A16): within 1 dB over "
        f"{rng_zero:.0f} dB and within 0.5 dB over {rng_half:.0f} dB of the -45..+5 dBm sweep; the worst residual "
        f"over the top 20 dB is {res20_zero:.2f} dB. The floor is the offset: Vdet must stay above about 4 eps "
        "for 1 dB.",
        f"- **Without the zero reading** the two followers' offset (sigma = A_Vt/sqrt(WL) x sqrt 2 = "
        f"{sig_off * 1e3:.2f} mV, 3 sigma {3 * sig_off * 1e3:.1f} mV) is the floor: {rng_raw:.0f} dB within 1 dB. "
        "The replica cancels the drift with temperature and supply; only the zero reading removes mismatch.",
        f"- **Ripple vs filter**: the follower (n Vt/I = {r_sf / 1e3:.1f} kOhm) on C1 puts a pole at "
        f"{f1 / 1e6:.0f} MHz, R2 C2 another at {f2 / 1e6:.1f} MHz: the 2.1 GHz ripple at +5 dBm is about "
        f"{ripple * 1e6:.0f} uV, {100 * ripple / v_top:.3f} % of the reading.",
        f"- **Settling**: rising power settles to 1 % in 4.6 (tau1 + tau2) = {t_up * 1e9:.0f} ns; falling power "
        f"(+5 -> -30 dBm) cuts the follower off: the sink slews C1 + C2 down at the bias current, then the tail "
        f"must come within 1 % of a reading {v_top / v_low:.0f}x smaller, ln(Vtop/(0.01 Vlow)) = {n_tau:.1f} time "
        f"constants: {t_down * 1e9:.0f} ns. The weak-inversion follower's conductance near its final point falls "
        "below I/(n Vt) as the rectified signal shrinks, so expect the simulation to be slower still.",
        f"- **Input capacitance**: CC in series with the gate: Cgd to the AC-grounded drain (W cgdo = "
        f"{cpar * 1e15:.1f} fF) and the overlap Cgs that the follower bootstraps to (1 - 1/n): {cin * 1e15:.1f} fF, "
        "a floor: the gate's junction and wiring and the CC plate's parasitic (not in the kit model; extraction "
        "adds it) come on top. On the LNA output (370 Ohm) or R1 (129 Ohm) "
        f"it is {1 / (2 * math.pi * F0 * cin) / 1e3:.1f} kOhm: no loading.",
        f"- **Supply current** {idd:.0f} uA (two sinks and IBIAS); **area** floor of the MiM plates "
        f"{floor:.4f} mm2, about {2 * floor:.4f} mm2 with the devices and wiring.")
    # one fit made at 27 C read at the temperature extremes: the square-law gain goes as 1/Vt
    t_err = {t: 10 * math.log10((273.15 + t) / 300.15) for t in (-40, 125)}
    d.p(f"- **One fit at typical, read at other temperatures**: the square-law gain 1/(4 n^2 Vt) moves the reading "
        f"by {t_err[-40]:+.2f} dB at -40 C and {t_err[125]:+.2f} dB at 125 C in input power if n held still; n rises "
        "with temperature and the peak-detecting top end (a/n) does not depend on Vt, so the one-fit range is set "
        "by how far down the square-law region stays within 1 dB: about 30 dB, the figure the simulation decides.")
    d.expect("pd.range", f"{rng_zero:.0f} dB", "confirmed",
             "the zeroed square law holds a cubic in ln Vdet within 1 dB far beyond 20 dB")
    d.expect("pd.fit_err", f"{res20_zero:.2f} dB", "confirmed", "the cubic follows the square-to-peak turn over 20 dB")
    d.expect("pd.range_fine", f"{rng_half:.0f} dB", "confirmed",
             "0.5 dB is reached over 30 dB once the offset is zeroed; the reading noise sets the bottom")
    d.expect("pd.range_typ", f"{t_err[125]:+.1f} dB at 125 C from 1/Vt alone", "confirmed",
             "30 dB needs the temperature term held under 1 dB (the CTAT sink bias and n's drift); kept as a goal")
    d.expect("pd.range_mc", f"{rng_raw:.0f} dB unzeroed, {rng_zero:.0f} dB zeroed", "confirmed",
             f"mismatch offset ({3 * sig_off * 1e3:.1f} mV 3 sigma) is removed by the zero reading")
    d.expect("pd.cin", f"{cin * 1e15:.0f} fF (floor)", "confirmed", "CC in series with the bootstrapped gate; "
             "extraction adds the plate parasitic")
    d.expect("pd.settle", f"{max(t_up, t_down) * 1e9:.0f} ns", "confirmed", "one 1 MS/s conversion period")
    d.expect("pd.idd", f"{idd:.0f} uA", "confirmed", "two sinks and the bias")
    d.expect("pd.area", f"{2 * floor:.4f} mm2", "confirmed", "MiM plates x 2 for devices and wiring")
    d.expect("pd.drc", "0", "confirmed", "a rule, not a figure")
    d.expect("pd.lvs", "0", "confirmed", "a rule, not a figure")
    return {"fit_err": res20_zero, "k": k, "range": rng_zero, "range_raw": rng_raw, "cin": cin,
            "t_down": t_down, "idd": idd, "area": 2 * floor, "kcc": kcc,
            "v_selftest": float(detector_curve(lna.p1db - 10 + db(lna.gain(F0)[0]), kcc, 0.0))}


# ---------------------------------------------------------------- SAR ADC (Release 2), from 1.8 V
N_BITS, FS_RATE, VDD = 8, 1e6, 1.8
CYCLES = 10          # A6: one sampling cycle, 8 bit cycles, one spare: a 10 MHz clock
C_NODE = 20e-15      # A7: StrongARM internal node capacitance (each of 4 nodes)
N_CELLS, C_CELL = 80, 5e-15     # A8: about 20 flip-flops and 60 gates, 5 fF switched per cell-clock
T_HOT = 125 + 273.15


def switching_energy(n: int) -> float:
    """Mean energy drawn from Vref (in units of Cu Vref^2) per conversion of a conventional
    binary charge-redistribution DAC: bottom plates to Vref or ground, top plate floating,
    averaged over every input code (numpy, charge conservation step by step)."""
    caps = np.array([2.0 ** (n - 1 - i) for i in range(n)] + [1.0])      # MSB..LSB, dummy
    ctot = caps.sum()
    energies = []
    for code in range(2 ** n):
        vin = (code + 0.5) / 2 ** n                  # in units of Vref
        state = np.zeros(n + 1)                      # bottom plates after sampling: all at 0
        vx = -vin                                    # top plate after sampling Vin (bottom-plate sampling)
        e = 0.0
        for bit in range(n):
            new = state.copy()
            new[bit] = 1.0
            vx_new = vx + (caps * (new - state)).sum() / ctot
            # charge delivered by Vref to the caps tied to it after the switch
            e += (caps * new * ((new - vx_new) - (state - vx))).sum()
            state, vx = new, vx_new
            if vx > 0:                               # comparator: too high, this bit back to 0
                new = state.copy()
                new[bit] = 0.0
                vx_new = vx + (caps * (new - state)).sum() / ctot
                e += (caps * new * ((new - vx_new) - (state - vx))).sum()
                state, vx = new, vx_new
        energies.append(e)
    return float(np.mean(energies))


def adc_section(d: Doc, kit: Kit) -> dict:
    lsb = VDD / 2 ** N_BITS
    n_units = 2 ** N_BITS
    # DNL at the MSB transition: sqrt(2^N - 1) unit errors; 3 sigma within 0.5 LSB
    sig_u = 0.5 / (3 * math.sqrt(n_units - 1))
    area = {a: (a / sig_u) ** 2 for a in (kit.brief_amim, kit.amim)}            # um2 of (w+dw)(l+dw)
    side = {a: math.sqrt(v) - kit.dw for a, v in area.items()}
    s_unit = max(math.ceil(side[kit.brief_amim] * 10) / 10, kit.rules["capm.1"])
    cu = kit.mim(s_unit, s_unit)
    sig_real = kit.brief_amim / (s_unit + kit.dw)
    inl3 = 3 * math.sqrt(n_units) / 2 * sig_real
    dnl3 = 3 * math.sqrt(n_units - 1) * sig_real
    ctot = n_units * cu
    vn_ktc = math.sqrt(K_B * T_HOT / ctot)
    # ENOB: SNDR = 6.02 ENOB + 1.76 for a full-scale sine
    sndr = 6.02 * 7.3 + 1.76
    vrms_fs = VDD / 2 / math.sqrt(2)
    n_total = vrms_fs / 10 ** (sndr / 20)
    n_q = lsb / math.sqrt(12)
    n_cmp = math.sqrt(n_total ** 2 - n_q ** 2 - vn_ktc ** 2)
    # timing
    tclk = 1 / (FS_RATE * CYCLES)
    t_settle = tclk / 2
    ron_max = t_settle / (math.log(2 ** (N_BITS + 1)) * ctot)
    # energy and current
    e_dac = switching_energy(N_BITS) * cu * VDD ** 2
    i_dac = e_dac * FS_RATE / VDD
    i_cmp = 4 * C_NODE * VDD * N_BITS * FS_RATE
    i_logic = N_CELLS * C_CELL * VDD * FS_RATE * CYCLES
    i_total = i_dac + i_cmp + i_logic
    # area: unit pitch = plate + MiM spacing; 16 x 16 units and a ring of dummies
    pitch = s_unit + kit.rules["capm.2a"]
    side_units = math.isqrt(n_units) + 2
    a_dac = (side_units * pitch) ** 2
    lef = (pdk.kit() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef").read_text()
    sizes = {}
    for cell in ("dfrtp_1", "nand2_1", "inv_1"):
        m = re.search(rf"MACRO sky130_fd_sc_hd__{cell}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+)", lef)
        sizes[cell] = float(m.group(1)) * float(m.group(2))
    line = lef[:lef.index("MACRO sky130_fd_sc_hd__dfrtp_1")].count("\n") + 1
    d.cite("dfrtp_1 / nand2_1 / inv_1 area", " / ".join(f"{v:.2f}" for v in sizes.values()) + " um2",
           f"libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef:{line}")
    a_logic = (20 * sizes["dfrtp_1"] + 60 * (sizes["nand2_1"] + sizes["inv_1"]) / 2) / 0.6     # 60 % utilisation
    a_cmp = 400.0                                   # A9: StrongARM + latch + switches, about 20 x 20 um
    a_total = (a_dac + a_logic + a_cmp) * 1.3 * 1e-6                                     # 30 % routing
    # supply bounce coupled to the DAC top plate
    bounce = 0.1 * VDD                              # A10: 10 % bounce on the digital supply
    c_couple_max = 0.5 * lsb * ctot / bounce
    # PSRR of a DAC referenced to the supply itself
    psrr_ratiometric = db(VDD / (VDD / 2))
    d.h("## SAR ADC (Release 2): 8 bit, 1 MS/s, 1.8 V")
    d.p(f"LSB = 1.8 V / 256 = {lsb * 1e3:.2f} mV (single-ended binary MiM DAC, full scale = 1.8 V).", "",
        f"- **DNL** at the MSB transition: sigma = sqrt(2^N - 1) sigma_u; 3 sigma <= 0.5 LSB needs sigma_u <= "
        f"{100 * sig_u:.2f} %. With the brief's A = 2.8 %.um a unit needs (w+dw)^2 >= {area[kit.brief_amim]:.1f} um2, "
        f"a {s_unit:.1f} x {s_unit:.1f} um plate ({cu * 1e15:.1f} fF); the kit's model (A = {kit.amim * 100:.2f} %.um) "
        f"would allow {side[kit.amim]:.2f} um, under the {kit.rules['capm.1']:g} um minimum width, so the brief's "
        f"figure (it is close to the kit's global Ca spread of 2.7 %, a pessimistic reading) sizes the unit. "
        f"3 sigma DNL = {dnl3:.2f} LSB.",
        f"- **INL**: sigma at mid-scale = sqrt(2^N)/2 sigma_u: 3 sigma = {inl3:.2f} LSB (limit 1 LSB); DNL sizes the unit.",
        f"- **kT/C** of the sampled DAC (Ctot = {ctot * 1e12:.2f} pF, 125 C): {vn_ktc * 1e6:.0f} uV rms, "
        f"{vn_ktc / lsb:.3f} LSB.",
        f"- **ENOB >= 7.3** means SNDR >= {sndr:.1f} dB: total noise <= {n_total * 1e3:.2f} mV rms for a full-scale sine; "
        f"quantisation takes {n_q * 1e3:.2f} mV, kT/C {vn_ktc * 1e3:.3f} mV, leaving {n_cmp * 1e3:.2f} mV rms "
        f"({n_cmp / lsb:.2f} LSB) for the comparator's input-referred noise.",
        f"- **Timing**: {CYCLES} cycles a conversion (A6) = {tclk * 1e9:.0f} ns a bit; half a cycle each for the DAC "
        f"to settle to 1/2 LSB (ln 2^9 time constants: Ron <= {ron_max:.0f} Ohm) and for the comparator and "
        f"logic: {t_settle * 1e9:.0f} ns against a StrongARM decision of well under 1 ns.",
        f"- **Current**: DAC switching {switching_energy(N_BITS):.0f} Cu Vref^2 a conversion (conventional "
        f"switching, averaged over codes) = {e_dac * 1e12:.1f} pJ, {i_dac * 1e6:.1f} uA at 1 MS/s; comparator "
        f"{i_cmp * 1e6:.2f} uA (A7); logic {i_logic * 1e6:.1f} uA (A8): about {i_total * 1e6:.0f} uA (limit 100 uA).",
        f"- **PSRR**: a DAC referenced to the analog supply itself is ratiometric: a supply step moves the "
        f"code by Vin/Vref of it, {psrr_ratiometric:.0f} dB at mid-scale and 0 dB at full scale. 40 dB therefore "
        "needs a reference (VREF) that does not follow the supply; with one, what is left is the comparator's "
        "offset drift with supply (a few mV/V: > 45 dB) and charge injection of the switches.",
        f"- **Area**: unit pitch {pitch:.2f} um (capm.2a), {side_units} x {side_units} units with the dummy ring: "
        f"{a_dac * 1e-6:.4f} mm2; logic (20 dfrtp_1, 60 gates at 60 % utilisation) {a_logic * 1e-6:.4f} mm2; "
        f"comparator about {a_cmp * 1e-6:.4f} mm2 (A9); with 30 % routing {a_total:.4f} mm2 (limit 0.03 mm2).",
        f"- **Digital-supply bounce**: a {bounce * 1e3:.0f} mV bounce (A10) moves the top plate by "
        f"bounce x Cc/Ctot; 0.5 LSB allows Cc up to {c_couple_max * 1e15:.0f} fF of logic-to-top-plate coupling. "
        "A grounded shield between them leaves fF; the substrate path is shunted by the grounded bottom plates.")
    d.expect("adc.dnl", f"{dnl3:.2f} LSB (3 sigma)", "confirmed", f"a {s_unit:.1f} um unit meets it with the brief's mismatch")
    d.expect("adc.inl", f"{inl3:.2f} LSB (3 sigma)", "confirmed", "the DNL-sized unit leaves INL well inside")
    d.expect("adc.enob", f">= 7.3 with {n_cmp * 1e3:.1f} mV rms comparator noise", "confirmed",
             "quantisation alone gives 8; kT/C is negligible")
    d.expect("adc.bounce", f"< 1 LSB for Cc < {c_couple_max * 1e15:.0f} fF", "confirmed", "a shield keeps Cc at a few fF")
    d.expect("adc.psrr", "> 45 dB with a separate VREF; 6 dB if VREF = AVDD", "confirmed",
             "holds only with a reference that does not follow AVDD: Release 2 must provide VREF")
    d.expect("adc.idd", f"{i_total * 1e6:.0f} uA", "confirmed", "DAC, comparator and logic together stay well under")
    d.expect("adc.area", f"{a_total:.4f} mm2", "confirmed", "DAC array dominates; fits with room")
    return {"lsb": lsb}


# ---------------------------------------------------------------- self-test (Release 4)
R1_DC_ERR = 0.01     # A11: R1 measured at DC before the test (force current, measure voltage), 1 %
LG_TOL = 0.05        # A12: board gate-inductor tolerance (the thesis' +/-5 %)
V_READ = 0.45        # A13: detector readings brought to 1/4 of the ADC's full scale by a DC gain stage


def selftest_section(d: Doc, lna: Lna, cg: dict, pd: dict, adc: dict) -> None:
    lsb = adc["lsb"]
    w0 = 2 * math.pi * F0
    xlg = w0 * lna.b["lg"]
    # equation (19): G = 20 log(vout/vm) + 20 log(m R1) - 10 log(Rs^2 + (w Lg)^2) + 6
    e_fit = 2 * pd["fit_err"]                               # two detectors, errors of either sign
    sens = lambda v: v * math.log(10) / 10                  # square law: dV/dP(dB) = V ln10 / 10
    e_adc_raw = 2 * 0.5 * lsb / sens(pd["v_selftest"])
    e_adc = 2 * 0.5 * lsb / sens(V_READ)
    e_r1 = db(1 + R1_DC_ERR)
    e_ratio = db(1 + (cg["ratio_err"] + 3 * cg["sigma"]) / 100)
    e_lg = abs(10 * math.log10((RS ** 2 + (xlg * (1 + LG_TOL)) ** 2) / (RS ** 2 + xlg ** 2)))
    terms = [("detector fit residual (two detectors)", e_fit), ("ADC quantisation, +/-0.5 LSB on each reading", e_adc),
             ("R1 measured at DC (A11)", e_r1), ("capacitor ratio: band error + 3 sigma", e_ratio),
             ("board Lg tolerance (A12)", e_lg)]
    worst = sum(t for _, t in terms)
    rss = math.sqrt(sum(t * t for _, t in terms))
    d.h("## Self-test (Release 4): gain from DC readings")
    d.p("Equation (19) of the 2007 thesis: G = 20 log(vout/vm) + 20 log(m R1) - 10 log(Rs^2 + (w Lg)^2) + 6 dB. "
        "Each term's error, in dB of the estimated gain:", "", "| term | error (dB) |", "|---|---|",
        *[f"| {name} | {t:.3f} |" for name, t in terms],
        f"| **sum (worst case)** | **{worst:.2f}** |", f"| root sum of squares | {rss:.2f} |", "",
        f"- The detectors are square-law: a reading V moves by V ln10/10 per dB. Read directly by the 8-bit ADC "
        f"(LSB {lsb * 1e3:.1f} mV), the self-test's levels (about {pd['v_selftest'] * 1e3:.0f} mV from the LNA "
        f"output with the LNA 10 dB below its P1dB) would cost {e_adc_raw:.2f} dB of quantisation alone. Release 4 therefore needs "
        f"a DC gain stage (or a lower ADC reference) that brings readings to about {V_READ:g} V (A13); the table "
        "assumes it.",
        f"- R1 must be measured at DC first: its +/-20 % process spread unmeasured would cost {db(1.2):.1f} dB.",
        f"- The 2007 thesis (Table XVII) reached 3.5 % of gain ({db(1.035):.2f} dB) with RMS detectors.")
    d.expect("st.gain_err", f"{worst:.2f} dB worst case ({rss:.2f} dB rss)", "confirmed",
             "holds with per-die R1 measurement and readings scaled to the ADC (A11, A13)")


# ---------------------------------------------------------------- the document
ASSUMPTIONS = [
    ("A1", f"gm/Id = {GM_ID:g} /V for the RF devices (moderate inversion, Vov about 0.1 V)"),
    ("A2", f"channel-noise factor gamma = {GAMMA:g}"),
    ("A3", f"cascode Vgs = {VGS2:g} V at 5 mA"),
    ("A4", f"lambda = {LAMBDA:g} /V for a 0.15 um nfet"),
    ("A5", f"{CP_X * 1e15:.0f} fF of parasitics on the generator's node x"),
    ("A6", f"{CYCLES} clock cycles per conversion"),
    ("A7", f"StrongARM node capacitance {C_NODE * 1e15:.0f} fF"),
    ("A8", f"{N_CELLS} logic cells switching {C_CELL * 1e15:.0f} fF each per clock"),
    ("A9", "comparator, latch and switches in about 20 x 20 um"),
    ("A10", "digital-supply bounce of 10 % (180 mV)"),
    ("A11", f"R1 measured at DC to {R1_DC_ERR * 100:g} % before the self-test"),
    ("A12", f"board Lg within +/-{LG_TOL * 100:g} %"),
    ("A13", f"detector readings scaled to {V_READ:g} V before the ADC"),
]


def build() -> str:
    d = Doc()
    kit = Kit(d)
    lna = lna_section(d, kit)
    cg = generator_section(d, kit, lna)
    pd = detector_section(d, kit, lna)
    adc = adc_section(d, kit)
    selftest_section(d, lna, cg, pd, adc)
    table = spec.load()
    # rows added after the milestone (Release 2 on) say so ("added (Release N): ...") and are
    # analysed in their own lab's handout; every row the milestone fixed has its analysis here
    missing = [r for r in table if r not in d.expects and not table[r].reason.startswith("added")]
    unknown = [r for r in d.expects if r not in table]
    if missing or unknown:
        raise AnabistError(f"hand analysis and specs/table.csv disagree: no analysis for {missing}, "
                           f"no row for {unknown}")
    table = {rid: row for rid, row in table.items() if rid in d.expects}
    for rid, row in table.items():
        first = row.reason.split(":")[0].split()[0] if row.reason else ""
        if first != d.expects[rid].status:
            raise AnabistError(f"specs/table.csv row {rid}: reason must start with "
                               f"'{d.expects[rid].status}:' (the milestone's status), not '{first}'")
    head = ["# Release 1 milestone: hand analysis of every specification row", "",
            "Generated by `python -m anabist hand-analysis` from specs/hand_analysis.py (numpy only) with the kit's "
            "model files under $PDK_ROOT and the reference designs; do not edit by hand. Each row of "
            "specs/table.csv gets the figure a careful designer expects and a status: *confirmed* (the limit stands) "
            "or *revised* (a new limit, with its reason). The brief's figure stays beside every limit. "
            "The table is then fixed: specs/table.lock pins every row's limit (tests/test_specs.py).", "",
            "## Summary", "",
            "| row | parameter | brief | limit | unit | hand analysis | status | reason |", "|---|---|---|---|---|---|---|---|"]
    for rid, row in table.items():
        e = d.expects[rid]
        cells = [rid, row.parameter, row.brief or "-", row.limit_text, row.unit, e.figure, e.status, e.why]
        head.append("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    head += ["", "## Kit figures (nominal corner, cited where they live under $PDK_ROOT/sky130A)", "",
             "| figure | value | where |", "|---|---|---|"]
    head += [f"| {a} | {b} | `{c}` |" for a, b, c in d.cites]
    head += ["", "## Assumptions (a designer's choices, not kit figures)", ""]
    head += [f"- {a}: {b}" for a, b in ASSUMPTIONS]
    return "\n".join(head + d.lines) + "\n"


def main(check: bool = False) -> int:
    text = build()
    if check:
        return 0 if OUT.is_file() and OUT.read_text() == text else 1
    OUT.write_text(text)
    print(f"wrote {OUT}")
    return 0
