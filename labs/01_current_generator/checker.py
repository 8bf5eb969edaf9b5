"""Checker of Lab 1 (labs/01_current_generator): the RF test-current generator.

The design folder holds ``generator.spice`` (``.subckt current_generator in out m vdd vss
ib`` in kit devices only, sizes as ``.param``; ``n1``/``n2`` are the unit counts of C1/C2,
so the ideal im/itest is n1/n2) and ``layout.py`` (``tcl(params)`` returning the Magic Tcl
body that draws the cell).

Every electrical row is measured with one bench (benches/generator.spice.j2) on three views
of the same design: the schematic, the C-extracted and the RC-extracted layout, at each
corner of the form. The load is the real LNA under test (labs/00_lna_cut reference, its
board values from offchip.spice). A Monte Carlo of local mismatch (benches/mc.spice.j2,
fixed seeds, one ngspice session per view) gives the ratio's 3-sigma worst case.

The extracted views are simulated only when the layout matches the schematic (LVS): the
figures of a layout that is not the circuit mean nothing.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from anabist import AnabistError, LABS
from anabist.faults import Fault, append_tcl, edit
from anabist.lab import numeric, read_params
from anabist.sim import Deck
from anabist.spec import Measurement

BLOCK = "current_generator"
TITLE = "Lab 1: RF test-current generator (matched-capacitor divider)"
FILES = ("generator.spice", "layout.py")
SUBCKT = "current_generator"
CELL = "current_generator"
PINS = ("in", "out", "m", "vdd", "vss", "ib")
# the subckt the benches instantiate, checked with every netlist rule by anabist.rules
INTERFACE = {"generator.spice": {SUBCKT: PINS}}
LNA = LABS / "00_lna_cut" / "reference"          # the circuit under test: its gate is the load

F0 = 2.1e9
FSTART, FSTOP, NPTS = 1.5e9, 2.7e9, 121          # 10 MHz grid
BAND = (1.7e9, 2.5e9)                            # ratio row
ZBAND = (1.7e9, 2.4e9)                           # output impedance row
DROPS = [round(0.025 * k, 3) for k in range(33)]  # supply drop steps for the headroom, V
HEADROOM_DB = 1.0                                # gtest may fall this much
VIEWS = ("schematic", "pex_c", "pex_rc")
ELECTRICAL = ("cg.ratio_err", "cg.zout", "cg.gtest", "cg.idd", "cg.headroom", "cg.lna_ds11", "cg.lna_ds21")


# ---------------------------------------------------------------- the design
def design_params(ctx) -> dict[str, float]:
    path = ctx.design / "generator.spice"
    p = read_params(path)
    missing = [k for k in ("n1", "n2", "iref") if k not in p]
    if missing:
        raise AnabistError(f"{ctx.src('generator.spice')}: no .param {', '.join(missing)} "
                           "(n1, n2: unit capacitors of C1 and C2; iref: reference current into ib)")
    if p["n1"] <= 0 or p["n2"] <= 0:
        raise AnabistError(f"{ctx.src('generator.spice')}: n1 and n2 must be positive unit counts")
    return p


def board() -> dict[str, float]:
    b = read_params(LNA / "offchip.spice")
    return {k: b[k] for k in ("cc", "lg", "ls", "ld", "cd", "co", "iref")}


# ---------------------------------------------------------------- decks
def corner_deck(ctx, view: str, net: Path, corner, p: dict) -> Deck:
    text = ctx.bench("generator.spice.j2", corner=corner, view=view, dut=str(net.resolve()),
                     lna=str((LNA / "lna_cut.spice").resolve()), b=board(), iref=p["iref"],
                     f0=F0, fstart=FSTART, fstop=FSTOP, npts=NPTS, drops=DROPS)
    return Deck(f"{view}_{corner.name}", text, source=ctx.src("generator.spice"),
                expects=("idd_ma", "r1", "s21_with", "s11_with", "ds11_db", "gtest_ms", "gdrop"))


def mc_deck(ctx, view: str, net: Path, p: dict) -> Deck:
    from anabist import corners
    text = ctx.bench("mc.spice.j2", corner=corners.MC, view=view, seeds=ctx.seeds, dut=str(net.resolve()),
                     lna=str((LNA / "lna_cut.spice").resolve()), b=board(), iref=p["iref"],
                     fstart=BAND[0], fstop=BAND[1], npts=41, ideal=ctx.data["ideal"])
    return Deck(f"mc_{view}", text, source=ctx.src("generator.spice"), expects=("ratio_err_ppm",),
                timeout=max(900, 3 * len(ctx.seeds)))


# ---------------------------------------------------------------- measuring
def measure(ctx) -> list[Measurement]:
    p = design_params(ctx)
    ideal = p["n1"] / p["n2"]
    ctx.data.update(ideal=ideal, params=p, mc=True)
    sch = numeric(ctx.design / "generator.spice", ctx.work / "schematic.spice", p)
    views: dict[str, Path] = {"schematic": sch}
    ms: list[Measurement] = []
    skip = ""                                   # why the extracted views are not simulated

    # -- layout: draw, DRC, extract, LVS
    try:
        body = ctx.layout_body(p)
        s, lvs, nets = ctx.layout_views(body, CELL, ctx.design / "generator.spice", SUBCKT)
        ms.append(Measurement("cg.area", s.area_mm2, "layout", "layout", f"{s.width:.2f} x {s.height:.2f} um"))
        ms.append(Measurement("cg.drc", float(s.drc_count), "layout", "layout",
                              "; ".join(s.drc_why[:3]) if s.drc_count else "drc(full)"))
        ms.append(Measurement("cg.lvs", 0.0 if lvs.clean else float(max(1, len(lvs.details))), "layout",
                              "layout", lvs.summary))
        ctx.data["layout"] = dict(width=s.width, height=s.height, drc=s.drc_count, lvs=lvs.summary)
        if lvs.clean:
            views.update(pex_c=nets["pex_c"], pex_rc=nets["pex_rc"])
        else:
            skip = f"not simulated: the layout does not match the schematic (LVS: {lvs.summary})"
    except AnabistError as e:
        skip = str(e)          # the same line as the layout rows: one cause, one line
        for rid in ("cg.area", "cg.drc", "cg.lvs"):
            ms.append(Measurement(rid, None, "layout", "layout", str(e)))
    if skip:
        for view in VIEWS[1:]:
            for c in ctx.corners:
                ms += [Measurement(rid, None, c.name, view, skip) for rid in ELECTRICAL]
        ms.append(Measurement("cg.ratio_mc", None, f"mc({len(ctx.seeds)})", "pex_rc", skip))

    if not ctx.wants(*ELECTRICAL, "cg.ratio_mc"):
        return ms                               # only layout rows asked for: no simulation

    # -- one deck per view and corner, and the Monte Carlo per view, all in parallel
    decks, keys = [], []
    for view, net in views.items():
        for c in ctx.corners:
            decks.append(corner_deck(ctx, view, net, c, p))
            keys.append((view, c))
    mc_views = [v for v in ("schematic", "pex_rc") if v in views]
    for view in mc_views:
        decks.append(mc_deck(ctx, view, views[view], p))
        keys.append((view, None))
    ctx.say(f"{len(decks)} decks: views {', '.join(views)} at {', '.join(c.name for c in ctx.corners)}, "
            f"Monte Carlo {len(ctx.seeds)} seeds on {', '.join(mc_views)}")
    results = ctx.run(decks)

    curves = ctx.data.setdefault("curves", {})
    mc = ctx.data.setdefault("mc_ratio", {})
    for (view, c), r in zip(keys, results):
        if c is None:
            ms.append(mc_measurement(r, view, ideal, len(ctx.seeds), mc))
            continue
        if not r.ok:
            ms += [Measurement(rid, None, c.name, view, r.error) for rid in ELECTRICAL]
            continue
        ms += corner_measurements(r, view, c.name, ideal, curves)
    ctx.data["measurements"] = ms
    return ms


def _band(f: np.ndarray, lo_hi: tuple[float, float]) -> np.ndarray:
    return (f >= lo_hi[0] - 1) & (f <= lo_hi[1] + 1)


def corner_measurements(r, view: str, corner: str, ideal: float, curves: dict) -> list[Measurement]:
    sp, dv = r.table("sparam.txt"), r.table("divider.txt")
    f = dv["frequency"]
    band = _band(f, BAND)
    err = (dv["ratio"] / ideal - 1) * 100
    k = int(np.argmax(np.abs(err[band])))
    fz = sp["frequency"]
    zb = _band(fz, ZBAND)
    kz = int(np.argmin(sp["zout"][zb]))
    g = r.samples("gdrop")
    keep = g >= g[0] * 10 ** (-HEADROOM_DB / 20)
    n_ok = int(np.argmin(keep)) if not keep.all() else len(keep)
    headroom = DROPS[n_ok - 1] if n_ok > 0 else 0.0
    out = [
        Measurement("cg.ratio_err", float(abs(err[band][k])), corner, view,
                    f"{err[band][k]:+.2f} % at {f[band][k] / 1e9:.2f} GHz"),
        Measurement("cg.zout", float(sp["zout"][zb][kz] / 1e3), corner, view, f"at {fz[zb][kz] / 1e9:.2f} GHz"),
        Measurement("cg.gtest", r.get("gtest_ms"), corner, view),
        Measurement("cg.idd", r.get("idd_ma"), corner, view),
        Measurement("cg.headroom", headroom, corner, view,
                    ">= sweep end" if keep.all() else f"-{HEADROOM_DB:g} dB at {DROPS[n_ok]:.3f} V drop"),
        Measurement("cg.lna_ds11", r.get("ds11_db"), corner, view,
                    f"S11 {r.get('s11_without'):.2f} -> {r.get('s11_with'):.2f} dB"),
        Measurement("cg.lna_ds21", abs(r.get("s21_with") - r.get("s21_without")), corner, view,
                    f"S21 {r.get('s21_without'):.2f} -> {r.get('s21_with'):.2f} dB"),
    ]
    curves[(view, corner)] = dict(f=f, ratio=dv["ratio"], gtest=dv["gtest"], zg=dv["zgmag"], zgph=dv["zgph"],
                                  fz=fz, zout=sp["zout"], zoutph=sp["zoutph"], r1=r.get("r1"),
                                  sp=sp, drops=np.array(DROPS[:len(g)]), gdrop=g)
    return out


def mc_measurement(r, view: str, ideal: float, n: int, store: dict) -> Measurement:
    where = f"mc({n})"
    if not r.ok:
        return Measurement("cg.ratio_mc", None, where, view, r.error)
    rows = [np.atleast_1d(np.asarray(v, dtype=float)) for v in r.values.get("ratio_err_ppm", [])]
    good = [x for x in rows if x.size > 1 and np.all(np.isfinite(x))]
    if len(good) < n:
        return Measurement("cg.ratio_mc", None, where, view,
                           f"{r.deck.source}: {n - len(good)} of {n} Monte Carlo samples failed")
    a = 1 + np.vstack(good) * 1e-6                                # ratio / ideal: samples x frequencies
    f = np.linspace(BAND[0], BAND[1], a.shape[1])
    mean, sd = a.mean(axis=0), a.std(axis=0, ddof=1)
    worst = (np.abs(mean - 1) + 3 * sd) * 100
    k = int(np.argmax(worst))
    store[view] = dict(f=f, ratio=a * ideal, mean=mean * ideal, sd=sd * ideal)
    return Measurement("cg.ratio_mc", float(worst[k]), where, view,
                       f"mean {100 * (mean[k] - 1):+.2f} %, sigma {100 * sd[k]:.3f} % at {f[k] / 1e9:.2f} GHz")


# ---------------------------------------------------------------- planted faults
def _scale_tcl_param(var: str, key: str, factor: float):
    """A Tcl edit: multiply parameter ``key`` of the device made as ``set var [...]``."""
    def apply(body: str) -> str:
        pat = rf"(set {var} \[magic::gencell_makecell \S+ [^\]]*?\b{key} )([0-9.]+)"
        new, n = re.subn(pat, lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", body)
        if n != 1:
            raise AnabistError(f"fault cannot find parameter {key} of {var} in the layout Tcl: the fault is out of date")
        return new
    return apply


def _drop_tcl_line(note: str):
    """A Tcl edit: delete the drawing command annotated ``;# note`` (an opened net)."""
    def apply(body: str) -> str:
        lines = body.splitlines()
        keep = [ln for ln in lines if not ln.rstrip().endswith(f";# {note}")]
        if len(keep) == len(lines):
            raise AnabistError(f"fault cannot find '{note}' in the layout Tcl: the fault is out of date")
        return "\n".join(keep) + "\n"
    return apply


def _halve_c2(design: Path) -> None:
    edit(design / "generator.spice", "XC2 out x sky130_fd_pr__cap_mim_m3_1 W={wu} L={lu}",
         "XC2 out x sky130_fd_pr__cap_mim_m3_1 W={wu} L={lu/2}")


FAULTS = [
    Fault("c2_halved", "divider capacitor C2 at half its area in the schematic (im/itest about 4, not 2)",
          "cg.ratio_err", apply=_halve_c2),
    Fault("r1_mis_sized", "measurement resistor R1 drawn 1.5x too long in the layout (only LVS can see it: "
          "R1 is calibrated at DC)", "cg.lvs", tcl=_scale_tcl_param("XR1", "l", 1.5)),
    Fault("x_open", "layout: the via from Ma's drain bar to R2 left out (net x opened)", "cg.lvs",
          tcl=_drop_tcl_line("x: R2 bottom pad")),
    Fault("x_vss_short", "layout: a metal2 bridge from Ma's drain bar to its source bar (x shorted to vss)",
          "cg.lvs", tcl=lambda body: append_tcl("pb metal2 2.22 -0.55 2.54 0.55")(body)),
    Fault("m2_spacing", "layout: Ma's drain bar widened to 0.1 um from its source bar (met2.2 spacing 0.14 um)",
          "cg.drc", tcl=lambda body: append_tcl("pb metal2 -1.5 -0.2 1.5 0.3")(body)),
]


# ---------------------------------------------------------------- datasheet
def plots(ctx, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = ctx.data.get("curves", {})
    if not curves:
        return []
    ideal = ctx.data["ideal"]
    style = {"schematic": "-", "pex_c": "--", "pex_rc": ":"}
    out = []
    fig, ax = plt.subplots(1, 2, figsize=(12, 4.5))
    for (view, corner), cv in curves.items():
        lab = f"{corner} {view}"
        b = _band(cv["f"], (FSTART, FSTOP))
        ax[0].plot(cv["f"][b] / 1e9, (cv["ratio"][b] / ideal - 1) * 100, style[view], label=lab)
        ax[1].plot(cv["fz"] / 1e9, cv["zout"] / 1e3, style[view], label=lab)
    ax[0].axvspan(*(x / 1e9 for x in BAND), color="g", alpha=0.06)
    ax[0].set(xlabel="GHz", ylabel="im/itest / ideal - 1, %", title=f"divider ratio error (ideal {ideal:g})")
    ax[1].axhline(1.0, color="r", lw=0.8)
    ax[1].axvline(ZBAND[1] / 1e9, color="r", lw=0.8)
    ax[1].set(xlabel="GHz", ylabel="kOhm", title="|Zout| of the generator (out pin)")
    for a in ax:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    out.append(outdir / "ratio_zout.png")
    fig.savefig(out[-1], dpi=110)
    plt.close(fig)
    mc = ctx.data.get("mc_ratio", {})
    if mc:
        fig, ax = plt.subplots(1, len(mc), figsize=(6 * len(mc), 4), squeeze=False)
        for a, (view, d) in zip(ax[0], mc.items()):
            k = int(np.argmin(np.abs(d["f"] - F0)))
            a.hist((d["ratio"][:, k] / ideal - 1) * 100, bins=max(8, len(d["ratio"]) // 4))
            a.set(xlabel=f"im/itest / ideal - 1 at {d['f'][k] / 1e9:.1f} GHz, %", ylabel="samples",
                  title=f"Monte Carlo tt_mm, {len(d['ratio'])} seeds, {view}")
            a.grid(True, alpha=0.3)
        fig.tight_layout()
        out.append(outdir / "ratio_mc.png")
        fig.savefig(out[-1], dpi=110)
        plt.close(fig)
    return out


def hand(p: dict, r1: float, zg: complex, f: float) -> dict:
    """Equation (18) with the design's C1, C2 (model: 2 fF/um2 on (w+0.15)(l+0.15)), R1 and Zgate."""
    cu = 2e-15 * (p["wu"] + 0.15) * (p["lu"] + 0.15)
    c1, c2 = p["n1"] * cu, p["n2"] * cu
    w = 2 * math.pi * f
    z1, z2 = 1 / (1j * w * c1) + r1, 1 / (1j * w * c2) + zg
    return dict(c1=c1, c2=c2, ratio=abs(z2 / z1))


def every_measurement(ctx) -> list[str]:
    """One table: each electrical row at each corner on the schematic, C and RC views."""
    ms = [m for m in ctx.data.get("measurements", []) if m.row in ELECTRICAL]
    cols = [(v, c.name) for c in ctx.corners for v in VIEWS]
    head = ["row"] + [f"{c.split('_')[0]} {v}" for v, c in cols]
    out = ["## Every measurement (corner, view)", "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for rid in ELECTRICAL:
        cells = []
        for v, c in cols:
            x = next((m.value for m in ms if m.row == rid and m.view == v and m.corner == c), None)
            cells.append("-" if x is None or not math.isfinite(x) else f"{x:.4g}")
        out.append("| " + " | ".join([rid] + cells) + " |")
    names = ", ".join(c.name for c in ctx.corners)
    return out + ["", f"Corners {names}; units as in the table above (%, kOhm, mS, mA, V, dB, dB)."]


def notes(ctx) -> str:
    curves = ctx.data.get("curves", {})
    if not curves:
        return ""
    p, ideal = ctx.data["params"], ctx.data["ideal"]
    lines = ["## Hand analysis (equation 18) against simulation", "",
             "Equation (18), im/itest = |1/(jwC2) + Zgate| / |1/(jwC1) + R1|, evaluated with the design's "
             "C1, C2 (2 fF/um2 on (w+0.15)(l+0.15), the kit's model), the R1 measured at DC and the Zgate "
             "the bench sees; error in % of the ideal n1/n2 = " f"{ideal:g}.", "",
             "| view, corner | f GHz | abs(Zgate) Ohm | phase deg | R1 Ohm | hand % | simulated % |",
             "|---|---|---|---|---|---|---|"]
    for (view, corner), cv in curves.items():
        for fx in (1.7e9, 2.1e9, 2.5e9):
            i = int(np.argmin(np.abs(cv["f"] - fx)))
            zg = cv["zg"][i] * np.exp(1j * np.radians(cv["zgph"][i]))
            h = hand(p, cv["r1"], zg, cv["f"][i])
            lines.append(f"| {view} {corner} | {fx / 1e9:.1f} | {cv['zg'][i]:.1f} | {cv['zgph'][i]:+.1f} | "
                         f"{cv['r1']:.1f} | {(h['ratio'] / ideal - 1) * 100:+.2f} | "
                         f"{(cv['ratio'][i] / ideal - 1) * 100:+.2f} |")
    lines += ["", *every_measurement(ctx)]
    lay = ctx.data.get("layout")
    if lay:
        lines += ["", f"Layout: {lay['width']:.2f} x {lay['height']:.2f} um, DRC {lay['drc']}, LVS {lay['lvs']}."]
    mc = ctx.data.get("mc_ratio", {})
    if mc:
        lines += ["", "## Monte Carlo (tt_mm, local mismatch of every device, one ngspice session per view)", "",
                  "| view | samples | mean error % (2.1 GHz) | sigma % (2.1 GHz) | worst abs(mean)+3 sigma % over 1.7-2.5 GHz |",
                  "|---|---|---|---|---|"]
        for view, d in mc.items():
            k = int(np.argmin(np.abs(d["f"] - F0)))
            worst = np.max(np.abs(d["mean"] / ideal - 1) + 3 * d["sd"] / ideal) * 100
            lines.append(f"| {view} | {len(d['ratio'])} | {(d['mean'][k] / ideal - 1) * 100:+.3f} | "
                         f"{d['sd'][k] / ideal * 100:.3f} | {worst:.3f} |")
    return "\n".join(lines)
