"""Checker of the LNA under test (labs/00_lna_cut): S21, S11, NF, P1dB, power, Zgate.

The design folder holds ``lna_cut.spice`` (the on-chip subckt: nfet/pfet, res_high_po,
cap_mim_m3_1 only) and ``offchip.spice`` (the board's ideal L/C and the reference current,
as ``.param`` values; they are the same at every corner, as on a real board).
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from anabist import AnabistError
from anabist.faults import Fault, edit, scale_param
from anabist.lab import read_params
from anabist.sim import Deck
from anabist.spec import Measurement

BLOCK = "lna_cut"
TITLE = "LNA under test (2.1 GHz cascode)"
FILES = ("lna_cut.spice", "offchip.spice")
SUBCKT = "lna_cut"
PINS = ("g", "s", "out", "vdd", "vss", "iref")
# the subckt the benches instantiate, checked with every netlist rule by anabist.rules
INTERFACE = {"lna_cut.spice": {SUBCKT: PINS}}

F0 = 2.1e9
FSTART, FSTOP, NPTS = 1.5e9, 2.7e9, 121          # 10 MHz grid: F0 is point 60
BAND = (1.7e9, 2.5e9)                            # where the Lab 1 generator must hold
AMPS = np.round(np.logspace(-2.5, -0.3, 23), 6)  # source EMF amplitudes, V (-46 .. -2 dBm)
PERIODS_SETTLE, PERIODS_MEAS = 16, 16


def decks(ctx, design: Path, corners, tag: str = "") -> list[Deck]:
    p = read_params(design / "offchip.spice")
    need = ("cc", "lg", "ls", "ld", "cd", "co", "iref")
    missing = [k for k in need if k not in p]
    if missing:
        raise AnabistError(f"offchip.spice: no .param {', '.join(missing)}")
    out = []
    for c in corners:
        text = ctx.bench("lna.spice.j2", corner=c, dut=str((design / "lna_cut.spice").resolve()), p=p,
                         f0=F0, fstart=FSTART, fstop=FSTOP, nf_points=NPTS,
                         i0=round((F0 - FSTART) / (FSTOP - FSTART) * (NPTS - 1)), amps=list(AMPS),
                         tstep=f"{1 / F0 / 40:.4g}", tstart=f"{PERIODS_SETTLE / F0:.6g}",
                         tstop=f"{(PERIODS_SETTLE + PERIODS_MEAS) / F0:.6g}")
        out.append(Deck(f"lna{tag}_{c.name}", text, source=ctx.src("lna_cut.spice"),
                        expects=("s21_db", "s11_db", "nf_db", "zgate", "power_mw", "vout_amp")))
    return out


def p1db(vout_amp: np.ndarray) -> tuple[float, np.ndarray, np.ndarray]:
    """Input P1dB (available power, dBm) from fundamental output amplitudes at AMPS."""
    pin = 10 * np.log10(AMPS ** 2 / (8 * 50) / 1e-3)
    pout = 10 * np.log10(np.asarray(vout_amp) ** 2 / (2 * 50) / 1e-3)
    gain = pout - pin
    drop = gain[0] - 1 - gain
    k = np.nonzero(drop >= 0)[0]
    if len(k) == 0 or k[0] == 0:
        return np.nan, pin, pout
    i = k[0]
    x = pin[i - 1] + (pin[i] - pin[i - 1]) * (0 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return float(x), pin, pout


def measure(ctx) -> list[Measurement]:
    results = ctx.run(decks(ctx, ctx.design, ctx.corners))
    ms: list[Measurement] = []
    curves = ctx.data.setdefault("curves", {})
    for c, r in zip(ctx.corners, results):
        if not r.ok:
            ms += [Measurement(rid, None, c.name, detail=r.error) for rid in
                   ("lna.s21", "lna.s11", "lna.nf", "lna.p1db", "lna.power", "lna.zgate", "lna.zgate_phase")]
            continue
        ms.append(Measurement("lna.s21", r.get("s21_db"), c.name))
        ms.append(Measurement("lna.s11", r.get("s11_db"), c.name))
        ms.append(Measurement("lna.nf", r.get("nf_db"), c.name))
        vo = r.samples("vout_amp")
        if len(vo) != len(AMPS) or not np.all(np.isfinite(vo)):
            ms.append(Measurement("lna.p1db", None, c.name, detail=f"{r.deck.source}: P1dB sweep incomplete "
                                  f"({np.isfinite(vo).sum()} of {len(AMPS)} tones)"))
            pin, pout = [], []
        else:
            pin1, pin, pout = p1db(vo)
            ms.append(Measurement("lna.p1db", pin1, c.name))
        ms.append(Measurement("lna.power", r.get("power_mw"), c.name))
        z = r.table("zgate.txt")
        band = (z["frequency"] >= BAND[0]) & (z["frequency"] <= BAND[1])
        ms.append(Measurement("lna.zgate", r.get("zgate"), c.name))
        worst = int(np.argmax(np.abs(z["zph"][band])))
        ms.append(Measurement("lna.zgate_phase", float(np.abs(z["zph"][band][worst])), c.name,
                              detail=f"at {z['frequency'][band][worst] / 1e9:.2f} GHz"))
        curves[c.name] = dict(sp=r.table("sparam.txt"), nf=r.table("nf.txt"), z=z, pin=pin, pout=pout)
    return ms


# ---------------------------------------------------------------- planted faults
FAULTS = [
    Fault("m1_narrow", "input device M1 a quarter of its width (gm and match lost)", "lna.s21",
          apply=lambda d: scale_param(d / "lna_cut.spice", "nf1", 0.25)),
    Fault("no_degeneration", "source inductor Ls shorted on the board (input match lost)", "lna.s11",
          apply=lambda d: scale_param(d / "offchip.spice", "ls", 1e-3)),
    Fault("missing_pin", "the subckt loses its iref pin", "lna.s21",
          apply=lambda d: edit(d / "lna_cut.spice", " vss iref\n", " vss\n")),
]


# ---------------------------------------------------------------- datasheet
def plots(ctx, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = ctx.data.get("curves", {})
    if not curves:
        return []
    fig, ax = plt.subplots(2, 2, figsize=(11, 8))
    for name, cv in curves.items():
        f = cv["sp"]["frequency"] / 1e9
        ax[0, 0].plot(f, cv["sp"]["s21db_v"], label=f"S21 {name}")
        ax[0, 0].plot(f, cv["sp"]["s11db_v"], "--", label=f"S11 {name}")
        ax[0, 1].plot(cv["nf"]["frequency"] / 1e9, cv["nf"]["nf_v"], label=name)
        ax[1, 0].plot(f, cv["z"]["zmag"], label=f"|Zgate| {name}")
        ax[1, 0].plot(f, cv["z"]["zph"], ":", label=f"phase {name}")
        ax[1, 1].plot(cv["pin"], cv["pout"], "o-", ms=3, label=name)
    ax[0, 0].set(xlabel="GHz", ylabel="dB", title="S21 (solid), S11 (dashed)")
    ax[0, 1].set(xlabel="GHz", ylabel="dB", title="noise figure")
    ax[1, 0].set(xlabel="GHz", ylabel="Ohm / deg", title="Zgate: magnitude (solid), phase (dotted)")
    ax[1, 1].set(xlabel="available input power, dBm", ylabel="output power, dBm", title="P1dB (2.1 GHz tone)")
    for a in ax.flat:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    out = outdir / "lna_cut.png"
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return [out]


def notes(ctx) -> str:
    curves = ctx.data.get("curves", {})
    if not curves:
        return ""
    lines = ["## Curves at 1.7 / 2.1 / 2.5 GHz", "",
             "| corner | S21 dB | S11 dB | NF dB | abs(Zgate) Ohm | phase(Zgate) deg |", "|---|---|---|---|---|---|"]
    for name, cv in curves.items():
        f = cv["sp"]["frequency"]
        for fx in (1.7e9, 2.1e9, 2.5e9):
            i = int(np.argmin(np.abs(f - fx)))
            lines.append(f"| {name} @ {fx / 1e9:.1f} GHz | {cv['sp']['s21db_v'][i]:.2f} | {cv['sp']['s11db_v'][i]:.2f} | "
                         f"{cv['nf']['nf_v'][i]:.2f} | {cv['z']['zmag'][i]:.1f} | {cv['z']['zph'][i]:.1f} |")
    return "\n".join(lines)
