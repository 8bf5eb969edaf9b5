"""Checker of Lab 2 (labs/02_power_detector): the on-chip RF power detector.

The design folder holds ``detector.spice`` (``.subckt power_detector in out ref vdd vss ib``
in kit devices only, sizes as ``.param``, the bias current as ``.param ibias``) and
``layout.py`` (``tcl(params)`` returning the Magic Tcl body that draws the cell).

What the detector must do: give a DC voltage Vdet = V(out) - V(ref) from which the input
power at 2.1 GHz can be read back, through a cubic Pin = c3 x^3 + c2 x^2 + c1 x + c0 with
x = ln(Vdet / 1 V). A reading is the RF-on value minus the RF-off value (the per-die zero,
taken at the same supply and temperature), each averaged over READ_TIME: that removes the
offset of the follower/replica pair, and leaves the noise of the two readings (mostly the
followers' flicker noise), which the checker takes from a ``.noise`` analysis. A point
counts as "in range" when its fit residual plus K_SIGMA standard deviations of that noise,
both in dB of input power, are within the tolerance.

Benches (benches/): ``detector.spice.j2``, one ngspice session per corner and view (RF-off
operating point, Cin by AC, noise, the power sweep POWERS by transients, a step response);
``mc.spice.j2``, the Monte Carlo of local mismatch, MC_CHUNK seeds a session, sweep
MC_POWERS (on the schematic in the short form, also on the RC-extracted layout in the full
form). Views: the schematic, the C-extracted and the RC-extracted layout; the extracted views
are simulated only when the layout is DRC-clean and matches the schematic (LVS).

The fit coefficients (one per corner and view, and the typical one that Release 4 uses to
turn readings into power) are written to ``build/02_power_detector/<run>/fit.json``.
"""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

from anabist import AnabistError, corners as corners_mod
from anabist.faults import Fault, append_tcl, edit
from anabist.lab import numeric, read_params
from anabist.sim import Deck
from anabist.spec import Measurement

BLOCK = "power_detector"
TITLE = "Lab 2: RF power detector (source-follower rectifier with a replica)"
FILES = ("detector.spice", "layout.py")
SUBCKT = "power_detector"
CELL = "power_detector"
PINS = ("in", "out", "ref", "vdd", "vss", "ib")
# the subckt the benches instantiate, checked with every netlist rule by anabist.rules
INTERFACE = {"detector.spice": {SUBCKT: PINS}}
VIEWS = ("schematic", "pex_c", "pex_rc")

F0 = 2.1e9
POWERS = [round(-45 + 2.5 * k, 1) for k in range(21)]    # dBm available at the pin, 21 points
MC_POWERS = [float(p) for p in range(-45, 6, 5)]         # 11 points a Monte Carlo sample
MC_CHUNK = 10                                            # seeds per ngspice session
MC_VIEWS = {"short": ("schematic",), "full": ("schematic", "pex_rc")}
TSTEP, TSTOP, WINDOW = 20e-12, 100e-9, 10e-9             # sweep transient; WINDOW = 21 periods
SETTLED_DB = 0.05                                        # last two windows may differ this much
STEP_HI, STEP_LO = 5.0, -30.0                            # step response, dBm
T_DOWN, STEP_TSTOP, STEP_TSTEP = 200e-9, 1000e-9, 40e-12
SETTLE_BAND = 0.01                                       # settled = within 1 % of final
NOISE_F, NOISE_PPD = (0.1, 1e9), 10                      # noise grid: Hz, points a decade
READ_TIME = 1e-3                                         # each reading averages 1 ms
K_SIGMA = 3.0
TOL, TOL_FINE = 1.0, 0.5                                 # dB
FIT_WINDOW = (-20.0, 0.0)                                # pd.fit_err: a 20 dB window
MIN_POINTS = 5                                           # a refitted cubic needs 5 points
DB_PER_NEPER = 10 / math.log(10)

ELECTRICAL = ("pd.range", "pd.fit_err", "pd.range_fine", "pd.range_typ", "pd.cin", "pd.settle", "pd.idd")


# ---------------------------------------------------------------- the design
def design_params(ctx) -> dict[str, float]:
    path = ctx.design / "detector.spice"
    p = read_params(path)
    if "ibias" not in p:
        raise AnabistError(f"{ctx.src('detector.spice')}: no .param ibias (the bias current into ib)")
    if not 0 < p["ibias"] < 1e-3:
        raise AnabistError(f"{ctx.src('detector.spice')}: ibias = {p['ibias']:g} A; give it in A (e.g. 2u)")
    return p


# ---------------------------------------------------------------- fits and ranges
def reading_sigma(f: np.ndarray, s: np.ndarray, t: float = READ_TIME) -> float:
    """Standard deviation of (RF-on reading - RF-off reading), each the mean over t, taken
    back to back, from the one-sided noise spectrum s (V/sqrt(Hz)) of Vdet."""
    # |H|^2 = 4 sin^2(pi f t) sinc^2(f t) ripples with period 1/t in f: integrate it on a fine
    # grid (the spectrum interpolated log-log) up to 100/t, and its mean 1.5/(pi f t)^2 above
    ff = np.logspace(math.log10(f[0]), math.log10(f[-1]), 20001)
    sf = np.exp(np.interp(np.log(ff), np.log(f), np.log(np.maximum(s, 1e-30))))
    x = ff * t
    h2 = np.where(x < 100, 4 * np.sin(np.pi * x) ** 2 * np.sinc(x) ** 2, 1.5 / (np.pi * x) ** 2)
    y = sf ** 2 * h2
    return float(np.sqrt(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(ff))))


def logv(v: np.ndarray) -> np.ndarray:
    v = np.asarray(v, dtype=float)
    return np.where(v > 0, np.log(np.where(v > 0, v, 1.0)), np.nan)


def point_errors(c: np.ndarray, p: np.ndarray, v: np.ndarray, sigma: float) -> np.ndarray:
    """|fit residual| + K_SIGMA sigma of a reading, in dB of input power, per point
    (infinite where Vdet <= 0)."""
    x = logv(v)
    slope = np.abs(np.polyval(np.polyder(c), x))          # dB of Pin per neper of Vdet
    e = np.abs(np.polyval(c, x) - p) + K_SIGMA * slope * sigma / np.where(v > 0, v, np.nan)
    return np.where(np.isfinite(e), e, np.inf)


def fit(p: np.ndarray, v: np.ndarray) -> np.ndarray:
    x = logv(v)
    ok = np.isfinite(x)
    return np.polyfit(x[ok], np.asarray(p)[ok], 3)


def own_range(p: np.ndarray, v: np.ndarray, sigma: float, tol: float) -> dict:
    """Widest run of sweep points whose cubic, refitted on that run, keeps every point's
    error (residual + noise) within tol. Returns span (dB), lo, hi, coefficients, worst error."""
    p, v = np.asarray(p, float), np.asarray(v, float)
    best = dict(span=0.0, lo=None, hi=None, coef=None, err=None)
    n = len(p)
    for i in range(n):
        for j in range(n - 1, i + MIN_POINTS - 2, -1):
            if p[j] - p[i] <= best["span"]:
                break
            vv = v[i:j + 1]
            if np.any(vv <= 0):
                continue
            c = fit(p[i:j + 1], vv)
            e = point_errors(c, p[i:j + 1], vv, sigma)
            if e.max() <= tol:
                best = dict(span=float(p[j] - p[i]), lo=float(p[i]), hi=float(p[j]), coef=c, err=float(e.max()))
                break
    return best


def fixed_range(c: np.ndarray, p: np.ndarray, v: np.ndarray, sigma: float, tol: float) -> dict:
    """Widest run of sweep points within tol (residual + noise) of a fixed cubic c."""
    p = np.asarray(p, float)
    ok = point_errors(c, p, np.asarray(v, float), sigma) <= tol
    best = dict(span=0.0, lo=None, hi=None)
    i = 0
    while i < len(p):
        if not ok[i]:
            i += 1
            continue
        j = i
        while j + 1 < len(p) and ok[j + 1]:
            j += 1
        if p[j] - p[i] > best["span"] or best["lo"] is None:
            best = dict(span=float(p[j] - p[i]), lo=float(p[i]), hi=float(p[j]))
        i = j + 1
    return best


def window_error(p: np.ndarray, v: np.ndarray, sigma: float, lo_hi=FIT_WINDOW) -> tuple[float, np.ndarray | None]:
    """Worst error (residual + noise) of a cubic fitted over the window lo_hi (dBm)."""
    p, v = np.asarray(p, float), np.asarray(v, float)
    w = (p >= lo_hi[0] - 1e-9) & (p <= lo_hi[1] + 1e-9)
    if w.sum() < MIN_POINTS or np.any(v[w] <= 0):
        return math.inf, None
    c = fit(p[w], v[w])
    return float(point_errors(c, p[w], v[w], sigma).max()), c


def settle_times(t: np.ndarray, v: np.ndarray) -> tuple[float, float, float, float]:
    """1 % settling after the up-step (t = 0) and the down-step (T_DOWN), with the RF ripple
    removed by a one-period moving average. Returns (up s, down s, final up V, final down V)."""
    n = 24
    tu = np.arange(t[0], t[-1], 1 / F0 / n)
    va = np.convolve(np.interp(tu, t, v), np.ones(n) / n, mode="valid")
    ta = tu[n - 1:] - (n - 1) / 2 / F0 / n

    def one(t0: float, t1: float) -> tuple[float, float]:
        seg = (ta >= t0) & (ta < t1 - 1e-12)
        fin = float(va[seg & (ta >= t1 - 20e-9)].mean())
        bad = np.nonzero(np.abs(va[seg] - fin) > SETTLE_BAND * abs(fin))[0]
        return (float(ta[seg][bad[-1]] - t0) if len(bad) else 0.0), fin

    up, fin_up = one(ta[0], T_DOWN)
    dn, fin_dn = one(T_DOWN, ta[-1])
    return up, dn, fin_up, fin_dn


# ---------------------------------------------------------------- decks
def bench_args(p: dict) -> dict:
    return dict(ibias=p["ibias"], f0=F0, noise_f=NOISE_F, noise_ppd=NOISE_PPD, tstep=TSTEP, tstop=TSTOP,
                window=WINDOW)


def corner_deck(ctx, view: str, net: Path, corner, p: dict) -> Deck:
    text = ctx.bench("detector.spice.j2", corner=corner, view=view, dut=str(net.resolve()), powers=POWERS,
                     step_hi=STEP_HI, step_lo=STEP_LO, t_down=T_DOWN, step_tstep=STEP_TSTEP,
                     step_tstop=STEP_TSTOP, **bench_args(p))
    return Deck(f"{view}_{corner.name}", text, source=ctx.src("detector.spice"),
                expects=("vdet_off", "idd_ua", "cin_ff", "noise_v", "point", "step_done"))


def mc_decks(ctx, view: str, net: Path, p: dict) -> list[Deck]:
    seeds = ctx.seeds
    chunks = [seeds[k:k + MC_CHUNK] for k in range(0, len(seeds), MC_CHUNK)]
    out = []
    for k, chunk in enumerate(chunks):
        text = ctx.bench("mc.spice.j2", corner=corners_mod.MC, view=view, seeds=chunk, dut=str(net.resolve()),
                         powers=MC_POWERS, **bench_args(p))
        out.append(Deck(f"mc_{view}_{k:02d}", text, source=ctx.src("detector.spice"), expects=("mc_off",),
                        timeout=max(900, 20 * len(chunk))))
    return out


# ---------------------------------------------------------------- measuring
def measure(ctx) -> list[Measurement]:
    p = design_params(ctx)
    ctx.data.update(params=p, mc=True)
    sch = numeric(ctx.design / "detector.spice", ctx.work / "schematic.spice", p)
    views: dict[str, Path] = {"schematic": sch}
    ms: list[Measurement] = []
    skip = ""                                   # why the extracted views are not simulated

    # -- layout: draw, DRC, extract, LVS
    try:
        body = ctx.layout_body(p)
        s, lvs, nets = ctx.layout_views(body, CELL, ctx.design / "detector.spice", SUBCKT)
        ms.append(Measurement("pd.area", s.area_mm2, "layout", "layout", f"{s.width:.2f} x {s.height:.2f} um"))
        ms.append(Measurement("pd.drc", float(s.drc_count), "layout", "layout",
                              "; ".join(s.drc_why[:3]) if s.drc_count else "drc(full)"))
        ms.append(Measurement("pd.lvs", 0.0 if lvs.clean else float(max(1, len(lvs.details))), "layout",
                              "layout", lvs.summary))
        ctx.data["layout"] = dict(width=s.width, height=s.height, drc=s.drc_count, lvs=lvs.summary)
        if not lvs.clean:
            skip = f"not simulated: the layout does not match the schematic (LVS: {lvs.summary})"
        elif s.drc_count:
            skip = f"not simulated: the layout has {s.drc_count} DRC errors ({s.drc_why[0]}); sign-off needs both"
        else:
            views.update(pex_c=nets["pex_c"], pex_rc=nets["pex_rc"])
    except AnabistError as e:
        skip = str(e)          # the same line as the layout rows: one cause, one line
        for rid in ("pd.area", "pd.drc", "pd.lvs"):
            ms.append(Measurement(rid, None, "layout", "layout", str(e)))
    if skip:
        for view in VIEWS[1:]:
            for c in ctx.corners:
                ms += [Measurement(rid, None, c.name, view, skip) for rid in ELECTRICAL]
        if "pex_rc" in MC_VIEWS[ctx.form]:
            ms.append(Measurement("pd.range_mc", None, f"mc({len(ctx.seeds)})", "pex_rc", skip))

    if not ctx.wants(*ELECTRICAL, "pd.range_mc"):
        return ms                               # only layout rows asked for: no simulation

    # -- one deck per view and corner, the Monte Carlo in chunks per view, all in parallel
    decks, keys = [], []
    for view, net in views.items():
        for c in ctx.corners:
            decks.append(corner_deck(ctx, view, net, c, p))
            keys.append((view, c))
    # Monte Carlo: mismatch is in the devices, so the short form draws it on the schematic
    # (4x faster than pex_rc); the full form repeats it on the RC-extracted layout
    mc_views = [v for v in MC_VIEWS[ctx.form] if v in views]
    for view in mc_views:
        for d in mc_decks(ctx, view, views[view], p):
            decks.append(d)
            keys.append((view, None))
    # longest first, so that the pool of ngspice processes ends together
    cost = {"schematic": 1, "pex_c": 2, "pex_rc": 4}
    order = sorted(range(len(decks)), key=lambda i: -(cost[keys[i][0]] * (3 if keys[i][1] is None else 1)))
    decks, keys = [decks[i] for i in order], [keys[i] for i in order]
    ctx.say(f"{len(decks)} decks: views {', '.join(views)} at {', '.join(c.name for c in ctx.corners)}, "
            f"Monte Carlo {len(ctx.seeds)} seeds on {', '.join(mc_views)}")
    results = ctx.run(decks)

    curves = ctx.data.setdefault("curves", {})
    failed: dict[str, str] = {}
    for (view, c), r in zip(keys, results):
        if c is None:
            continue
        if not r.ok:
            failed[f"{view} {c.name}"] = r.error
            ms += [Measurement(rid, None, c.name, view, r.error) for rid in ELECTRICAL]
            continue
        try:
            curves[(view, c.name)] = corner_curve(r)
        except AnabistError as e:
            ms += [Measurement(rid, None, c.name, view, str(e)) for rid in ELECTRICAL]
    fits: dict = {"model": "Pin_dBm = c3*x**3 + c2*x**2 + c1*x + c0, x = ln(Vdet / 1 V), "
                           "Vdet = (V(out) - V(ref)) with RF on - the same with RF off",
                  "coefficients": "[c3, c2, c1, c0]", "typical": {}, "corners": {}}
    for view in views:
        typ = curves.get((view, ctx.corners[0].name))
        tfit = None
        if typ is not None:
            r0 = own_range(typ["p"], typ["v"], typ["sigma"], TOL)
            if r0["coef"] is not None:
                tfit = r0["coef"]
                fits["typical"][view] = dict(corner=ctx.corners[0].name, span_dbm=[r0["lo"], r0["hi"]],
                                             coef=[float(x) for x in tfit])
        for c in ctx.corners:
            cv = curves.get((view, c.name))
            if cv is None:
                continue
            ms += corner_measurements(cv, view, c.name, tfit, fits)
    mc = ctx.data.setdefault("mc_range", {})
    for view in mc_views:
        rs = [r for (v, c), r in zip(keys, results) if v == view and c is None]
        tfit = fits["typical"].get(view, {}).get("coef")
        ms.append(mc_measurement(rs, view, len(ctx.seeds), tfit, mc))
    ctx.data["fits"] = fits
    out = ctx.work / "fit.json"
    out.write_text(json.dumps(fits, indent=1))
    ctx.data["fit_json"] = out
    ctx.data["measurements"] = ms
    return ms


def corner_curve(r) -> dict:
    pts = [np.atleast_1d(np.asarray(x, dtype=float)) for x in r.values.get("point", [])]
    if len(pts) != len(POWERS) or any(x.size != 5 or not np.all(np.isfinite(x)) for x in pts):
        raise AnabistError(f"{r.deck.source}: {sum(x.size != 5 or not np.all(np.isfinite(x)) for x in pts)} "
                           f"of {len(POWERS)} sweep points failed (transient did not converge)")
    a = np.vstack(pts)
    v0 = r.get("vdet_off")
    p, va, vb, rip, ia = a.T
    f = np.asarray(r.values["noise_f"][0], float)
    s = np.asarray(r.values["noise_v"][0], float)
    t, vstep = r.table("step.txt")["time"], r.table("step.txt")["vdet"]
    return dict(p=p, v=vb - v0, va=va - v0, raw=vb, v0=v0, ripple=rip, idd=-ia * 1e6, f=f, s=s,
                sigma=reading_sigma(f, s), cin=r.get("cin_ff"), rpar=r.get("rpar_kohm"),
                idd0=r.get("idd_ua"), settle=settle_times(t, vstep), t=t, vstep=vstep)


def corner_measurements(cv: dict, view: str, corner: str, tfit, fits: dict) -> list[Measurement]:
    p, v, sig = cv["p"], cv["v"], cv["sigma"]
    # the reading must have settled in the bench's window where it matters (Vdet > 10 sigma)
    both = (cv["va"] > 0) & (v > 0)
    moving = np.abs(DB_PER_NEPER * np.log(np.where(both, v, 1) / np.where(both, cv["va"], 1)))
    big = v > 10 * sig
    if np.any(moving[big] > SETTLED_DB):
        k = int(np.argmax(np.where(big, moving, 0)))
        why = (f"Vdet still moving at {p[k]:g} dBm ({moving[k]:.3f} dB between the last two {WINDOW * 1e9:g} ns "
               f"windows of the {TSTOP * 1e9:g} ns transient): the output filter is too slow for the bench")
        return [Measurement(rid, None, corner, view, why) for rid in ("pd.range", "pd.fit_err", "pd.range_fine",
                                                                      "pd.range_typ")] + other_rows(cv, view, corner)
    r1 = own_range(p, v, sig, TOL)
    r5 = own_range(p, v, sig, TOL_FINE)
    we, wc = window_error(p, v, sig)
    fits["corners"].setdefault(view, {})[corner] = dict(
        span_dbm=[r1["lo"], r1["hi"]], coef=None if r1["coef"] is None else [float(x) for x in r1["coef"]],
        sigma_uv=sig * 1e6)
    cv.update(r1=r1, r5=r5, wfit=wc, tfit=tfit,
              quiet=dict(own05=own_range(p, v, 0.0, TOL_FINE)["span"],            # without the
                         typ1=fixed_range(tfit, p, v, 0.0, TOL)["span"] if tfit is not None else None))
    span = lambda r: f"{r['lo']:g} .. {r['hi']:g} dBm" if r["lo"] is not None else "no 5-point run"  # noqa: E731
    out = [
        Measurement("pd.range", r1["span"], corner, view, span(r1)),
        Measurement("pd.fit_err", we, corner, view,
                    f"{FIT_WINDOW[0]:g} .. {FIT_WINDOW[1]:g} dBm, noise 3 sigma {K_SIGMA * sig * 1e6:.1f} uV"),
        Measurement("pd.range_fine", r5["span"], corner, view, span(r5)),
    ]
    if tfit is None:
        out.append(Measurement("pd.range_typ", None, corner, view, "no typical fit (the typical corner failed)"))
    else:
        rt = fixed_range(tfit, p, v, sig, TOL)
        cv["rt"] = rt
        out.append(Measurement("pd.range_typ", rt["span"], corner, view,
                               span(rt) if rt["lo"] is not None else "no point within 1 dB"))
    return out + other_rows(cv, view, corner)


def other_rows(cv: dict, view: str, corner: str) -> list[Measurement]:
    up, dn, fu, fd = cv["settle"]
    k = int(np.argmin(np.abs(cv["p"] - STEP_LO)))
    ok = up < T_DOWN - 50e-9 and dn < STEP_TSTOP - T_DOWN - 100e-9   # what the bench can judge
    return [
        Measurement("pd.cin", cv["cin"], corner, view, f"parallel R {cv['rpar']:.1f} kOhm"),
        Measurement("pd.settle", max(up, dn) * 1e9 if ok else None, corner, view,
                    f"off -> {STEP_HI:+g} dBm {up * 1e9:.0f} ns, {STEP_HI:+g} -> {STEP_LO:g} dBm {dn * 1e9:.0f} ns "
                    f"(final {fd * 1e3:.3f} mV, sweep {cv['raw'][k] * 1e3:.3f} mV)" if ok else
                    f"not settled within the bench's window ({(T_DOWN - 50e-9) * 1e9:.0f} ns up, "
                    f"{(STEP_TSTOP - T_DOWN - 100e-9) * 1e9:.0f} ns down): the output filter "
                    f"or the bias is far too slow"),
        Measurement("pd.idd", max(cv["idd0"], float(np.max(cv["idd"]))), corner, view,
                    f"RF off {cv['idd0']:.1f} uA, ibias included"),
    ]


def mc_measurement(rs: list, view: str, n: int, tfit, store: dict) -> Measurement:
    where = f"mc({n})"
    bad = [r.error for r in rs if not r.ok]
    if bad:
        return Measurement("pd.range_mc", None, where, view, bad[0])
    if tfit is None:
        return Measurement("pd.range_mc", None, where, view, "no typical fit (the typical corner failed)")
    off, pts, noise = {}, {}, []
    for r in rs:
        for x in r.values.get("mc_off", []):
            x = np.atleast_1d(x)
            if x.size == 2:
                off[int(x[0])] = x[1]
        for x in r.values.get("mc_point", []):
            x = np.atleast_1d(x)
            if x.size == 4:
                pts.setdefault(int(x[0]), {})[float(x[1])] = x[3]
        noise += [np.asarray(x, float) for x in r.values.get("mc_noise", [])]
    f = np.logspace(math.log10(NOISE_F[0]), math.log10(NOISE_F[1]), len(noise[0])) if noise else None
    seeds = sorted(off)
    good = [s for s in seeds if len(pts.get(s, {})) == len(MC_POWERS)
            and all(np.isfinite(pts[s][q]) for q in MC_POWERS) and np.isfinite(off[s])]
    if len(good) < n or len(noise) != len(seeds):
        return Measurement("pd.range_mc", None, where, view,
                           f"{rs[0].deck.source}: {n - len(good)} of {n} Monte Carlo samples failed")
    p = np.array(MC_POWERS)
    spans, raw_spans, offs, sigmas, own, quiet = [], [], [], [], [], []
    for s, nz in zip(seeds, noise):
        v = np.array([pts[s][q] for q in MC_POWERS]) - off[s]
        sig = reading_sigma(f, nz)
        spans.append(fixed_range(tfit, p, v, sig, TOL))
        quiet.append(fixed_range(tfit, p, v, 0.0, TOL)["span"])
        own.append(own_range(p, v, sig, TOL_FINE)["span"])
        raw_spans.append(fixed_range(tfit, p, v + off[s], sig, TOL)["span"])
        offs.append(off[s])
        sigmas.append(sig)
    k = int(np.argmin([x["span"] for x in spans]))
    store[view] = dict(seeds=seeds, spans=[x["span"] for x in spans], raw=raw_spans, off=np.array(offs),
                       sigma=np.array(sigmas), own_fine=own, quiet=quiet)
    w = spans[k]
    return Measurement("pd.range_mc", w["span"], where, view,
                       f"seed {seeds[k]}: {w['lo']} .. {w['hi']} dBm; offset sigma {np.std(offs) * 1e3:.2f} mV "
                       f"removed by the zero reading")


# ---------------------------------------------------------------- planted faults
def _drop_tcl_line(note: str):
    """A Tcl edit: delete the drawing commands annotated ``;# note`` (an opened net)."""
    def apply(body: str) -> str:
        lines = body.splitlines()
        keep = [ln for ln in lines if not ln.rstrip().endswith(f";# {note}")]
        if len(keep) == len(lines):
            raise AnabistError(f"fault cannot find '{note}' in the layout Tcl: the fault is out of date")
        return "\n".join(keep) + "\n"
    return apply


def _shape(body: str, note: str) -> tuple[str, list[float]]:
    """Layer and box of the drawing command annotated ``;# note`` (the first one)."""
    m = re.search(rf"^pb (\S+) (\S+) (\S+) (\S+) (\S+) ;# {re.escape(note)}$", body, re.M)
    if not m:
        raise AnabistError(f"fault cannot find '{note}' in the layout Tcl: the fault is out of date")
    return m.group(1), [float(x) for x in m.group(2, 3, 4, 5)]


def _below(note: str, target: str, gap: float):
    """A Tcl edit: grow the shape ``note`` downwards until it is ``gap`` from the shape
    ``target`` (gap < 0: it overlaps ``target``, a short)."""
    def apply(body: str) -> str:
        layer, (x1, y1, x2, y2) = _shape(body, note)
        _, (_, _, _, ty2) = _shape(body, target)
        return append_tcl(f"pb {layer} {x1:.3f} {ty2 + gap:.3f} {x2:.3f} {y2:.3f}")(body)
    return apply


def _cc_small_layout(design: Path) -> None:
    edit(design / "layout.py", 'wcc = p["wcc"]', "wcc = 2.0")


def _cc_small(design: Path) -> None:
    edit(design / "detector.spice", "XCC in g sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc}",
         "XCC in g sky130_fd_pr__cap_mim_m3_1 W=2 L=2")


FAULTS = [
    Fault("m2_spacing", "layout: XM1's drain bar (vdd) grown to 0.10 um from its source bar (met2.2 asks 0.14)",
          "pd.drc", tcl=_below("vdd: XM1 drain bar", "s1: XM1 source bar to XMS1", 0.10)),
    Fault("cc_small_layout", "layout: the coupling MiM CC drawn 2 x 2 um instead of 14 x 14 um",
          "pd.lvs", apply=_cc_small_layout),
    Fault("cc_small", "schematic: the same CC at 2 x 2 um (about 9 fF): the gate sees a fifth of the input, "
          "the output drops 14 dB into the noise", "pd.range_typ", apply=_cc_small),
    Fault("s1_open", "layout: the via from R2's left pad to s1 left out (the filter hangs from nothing)",
          "pd.lvs", tcl=_drop_tcl_line("s1: R2 left pad")),
    Fault("vdd_s1_short", "layout: a metal2 bridge from XM1's drain bar (vdd) over its source bar (s1)",
          "pd.lvs", tcl=_below("vdd: XM1 drain bar", "s1: XM1 source bar to XMS1", -0.3)),
]


# ---------------------------------------------------------------- datasheet
def plots(ctx, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = ctx.data.get("curves", {})
    if not curves:
        return []
    style = {"schematic": "-", "pex_c": "--", "pex_rc": ":"}
    out = []
    fig, ax = plt.subplots(1, 2, figsize=(13, 4.8))
    for (view, corner), cv in curves.items():
        lab = f"{corner} {view}"
        ok = cv["v"] > 0
        line, = ax[0].semilogy(cv["p"][ok], cv["v"][ok] * 1e3, "o" if view == "schematic" else "x", ms=3)
        r1 = cv.get("r1")
        if r1 and r1["coef"] is not None:
            # the fit drawn as Vdet(Pin): invert the cubic on a fine grid of x
            x = np.linspace(np.log(cv["v"][ok].min()), np.log(cv["v"][ok].max()), 300)
            pf = np.polyval(r1["coef"], x)
            keep = (pf >= r1["lo"]) & (pf <= r1["hi"])
            ax[0].semilogy(pf[keep], np.exp(x[keep]) * 1e3, style[view], color=line.get_color(), lw=0.8,
                           label=f"{lab} (fit {r1['lo']:g}..{r1['hi']:g})")
            res = np.polyval(r1["coef"], np.log(np.where(ok, cv["v"], 1))) - cv["p"]
            ax[1].plot(cv["p"][ok], res[ok], style[view] + ".", color=line.get_color(), label=lab)
            noise = K_SIGMA * DB_PER_NEPER * cv["sigma"] / np.where(ok, cv["v"], np.nan)
            if view == "schematic":
                ax[1].plot(cv["p"], noise, color=line.get_color(), lw=0.6, alpha=0.6)
    ax[0].set(xlabel="Pin, dBm (available, 2.1 GHz)", ylabel="Vdet = V(out) - V(ref), zeroed, mV",
              title="detector output and its cubic fit (per corner and view)")
    ax[1].axhline(TOL, color="r", lw=0.8)
    ax[1].axhline(-TOL, color="r", lw=0.8)
    ax[1].axhline(TOL_FINE, color="orange", lw=0.6)
    ax[1].axhline(-TOL_FINE, color="orange", lw=0.6)
    ax[1].set_ylim(-1.5, 1.5)
    ax[1].set(xlabel="Pin, dBm", ylabel="fit residual, dB",
              title=f"residual of the per-corner cubic (thin: {K_SIGMA:g} sigma reading noise, schematic)")
    for a in ax:
        a.grid(True, alpha=0.3, which="both")
        a.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    out.append(outdir / "vdet_fit.png")
    fig.savefig(out[-1], dpi=110)
    plt.close(fig)
    # typical fit applied everywhere
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for (view, corner), cv in curves.items():
        if cv.get("tfit") is None:
            continue
        ok = cv["v"] > 0
        res = np.polyval(cv["tfit"], np.log(np.where(ok, cv["v"], 1))) - cv["p"]
        ax.plot(cv["p"][ok], res[ok], style[view] + ".", label=f"{corner} {view}")
    ax.axhline(TOL, color="r", lw=0.8)
    ax.axhline(-TOL, color="r", lw=0.8)
    ax.set_ylim(-3, 3)
    ax.set(xlabel="Pin, dBm", ylabel="error, dB", title="one typical fit (tt of each view) at every corner")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    out.append(outdir / "typical_fit.png")
    fig.savefig(out[-1], dpi=110)
    plt.close(fig)
    # step response
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for (view, corner), cv in curves.items():
        ax.semilogy(cv["t"] * 1e9, np.abs(cv["vstep"]) * 1e3, style[view], lw=0.6, label=f"{corner} {view}")
    ax.set_ylim(0.05, 1000)
    ax.set(xlabel="ns", ylabel="abs(Vdet), mV",
           title=f"step: RF off -> {STEP_HI:+g} dBm at 0, -> {STEP_LO:g} dBm at {T_DOWN * 1e9:g} ns")
    ax.grid(True, alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    out.append(outdir / "step.png")
    fig.savefig(out[-1], dpi=110)
    plt.close(fig)
    return out


def hand(p: dict, pin_dbm: float, n: float = 1.5, temp: float = 27.0) -> dict:
    """Hand figures: MiM 2 fF/um2 on (w+0.15)^2 (the kit's model), gate capacitance of the
    follower ~0.5 fF/um of width (overlap and fringe: weak inversion has little channel
    charge) plus ~15 fF of RB, wiring and the MiM bottom plate, square law with slope n."""
    cc = 2e-15 * (p["wcc"] + 0.15) ** 2
    cg = 0.5e-15 * p["wf"] * p["nf"] + 15e-15
    k = cc / (cc + cg)
    vt = 1.380649e-23 * (temp + 273.15) / 1.602177e-19
    vpin = math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    va = k * vpin
    return dict(cc=cc, cg=cg, k=k, cin=cc * cg / (cc + cg), va=va, vdet=va ** 2 / (4 * n * n * vt),
                x=va / (n * vt))


def every_measurement(ctx) -> list[str]:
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
    return out + ["", f"Corners {names}; units as in the table above (dB, dB, dB, dB, fF, ns, uA)."]


def notes(ctx) -> str:
    curves = ctx.data.get("curves", {})
    if not curves:
        return ""
    p = ctx.data["params"]
    lines = ["## Hand analysis against simulation (schematic)", "",
             "Square law: Vdet = (k Vpin)^2 / (4 n^2 Vt), k = Cc/(Cc + Cg), n = 1.5; Vpin = sqrt(2 x 50 Ohm x P) "
             "(50 Ohm source, 50 Ohm termination at the pin). Cin = Cc Cg/(Cc + Cg).", "",
             "| corner | Cin hand fF | Cin sim fF | Vdet -40 dBm hand / sim uV | -30 dBm hand / sim uV | "
             "-20 dBm hand / sim mV | +5 dBm sim mV | 3-sigma reading noise uV |",
             "|---|---|---|---|---|---|---|---|"]
    for (view, corner), cv in curves.items():
        if view != "schematic":
            continue
        temp = next(c.temp for c in ctx.corners if c.name == corner)
        h = {q: hand(p, q, temp=temp) for q in (-40, -30, -20)}
        v = {q: float(cv["v"][int(np.argmin(np.abs(cv["p"] - q)))]) for q in (-40, -30, -20, 5)}
        lines.append(f"| {corner} | {h[-40]['cin'] * 1e15:.1f} | {cv['cin']:.1f} | "
                     f"{h[-40]['vdet'] * 1e6:.1f} / {v[-40] * 1e6:.1f} | "
                     f"{h[-30]['vdet'] * 1e6:.0f} / {v[-30] * 1e6:.0f} | "
                     f"{h[-20]['vdet'] * 1e3:.2f} / {v[-20] * 1e3:.2f} | {v[5] * 1e3:.0f} | "
                     f"{K_SIGMA * cv['sigma'] * 1e6:.1f} |")
    lines += ["", "## The goal without the reading noise", "",
              "The same sweeps judged on the fit residual alone (a noiseless reading; the rows above add "
              f"{K_SIGMA:g} sigma of the 1 ms reading noise, mostly the followers' flicker noise). The sweep "
              f"spans {POWERS[0]:g} .. {POWERS[-1]:g} dBm, so 50 dB is the most it can show.", "",
              "| corner, view | own cubic within 0.5 dB: noiseless / with noise dB | typical fit within 1 dB: "
              "noiseless / with noise dB |", "|---|---|---|"]
    for (view, corner), cv in curves.items():
        q = cv.get("quiet")
        if not q:
            continue
        rt = cv.get("rt", {}).get("span")
        typ = "-" if q["typ1"] is None else f"{q['typ1']:g}"
        noisy = "-" if rt is None else f"{rt:g}"
        lines.append(f"| {corner} {view} | {q['own05']:g} / {cv['r5']['span']:g} | {typ} / {noisy} |")
    lines += ["", *every_measurement(ctx)]
    fits = ctx.data.get("fits", {})
    if fits.get("typical"):
        lines += ["", "## Fit coefficients (Release 4 turns readings into power with these)", "",
                  f"{fits['model']}. Written with the design to `build/{ctx.lab.name}/{ctx.work.name}/fit.json` "
                  "(every corner and view).", "",
                  "| fit | made over dBm | c3 | c2 | c1 | c0 |", "|---|---|---|---|---|---|"]
        for view, t in fits["typical"].items():
            c = t["coef"]
            lines.append(f"| typical ({t['corner']}, {view}) | {t['span_dbm'][0]:g} .. {t['span_dbm'][1]:g} | "
                         f"{c[0]:.6g} | {c[1]:.6g} | {c[2]:.6g} | {c[3]:.6g} |")
    lay = ctx.data.get("layout")
    if lay:
        lines += ["", f"Layout: {lay['width']:.2f} x {lay['height']:.2f} um, DRC {lay['drc']}, LVS {lay['lvs']}."]
    mc = ctx.data.get("mc_range", {})
    if mc:
        lines += ["", "## Monte Carlo (tt_mm, local mismatch, fixed seeds)", "",
                  "| view | samples | zero offset sigma / max mV | reading noise 3 sigma uV | typical fit, zeroed: "
                  "worst / median range dB | own cubic within 0.5 dB: worst dB | "
                  "typical fit, NOT zeroed: worst / median dB |",
                  "|---|---|---|---|---|---|---|"]
        for view, d in mc.items():
            off = f"{np.std(d['off']) * 1e3:.2f} / {np.max(np.abs(d['off'])) * 1e3:.2f}"
            lines.append(f"| {view} | {len(d['seeds'])} | {off} | "
                         f"{K_SIGMA * np.max(d['sigma']) * 1e6:.1f} | {min(d['spans']):g} / {np.median(d['spans']):g} | "
                         f"{min(d['own_fine']):g} | {min(d['raw']):g} / {np.median(d['raw']):g} |")
        lines += ["", "Without the reading noise the typical fit on the zeroed samples keeps "
                  + ", ".join(f"{min(d['quiet']):g} dB ({view}, worst of {len(d['seeds'])})" for view, d in mc.items())
                  + " within 1 dB."]
    return "\n".join(lines)
