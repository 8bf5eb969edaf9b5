"""Checker of Lab 3 (labs/03_sar_adc): the 8-bit 1 MS/s SAR ADC.

The design folder holds ``sar_adc.spice``: ``.param`` sizes and the subcircuits

    sar_dac    top b0 .. b7 bd                     the binary MiM array (+ 1 dummy unit)
    sar_comp   inp inn clk q avdd avss             StrongARM + SR latch (nodes xp, xn, op, on)
    sar_analog vin vref vcm clk smp c0 .. c7 cmp top avdd avss
    sar_adc    vin vref vcm clk rstn d0 .. d7 eoc avdd avss dvdd dvss

in kit devices only (nfet_01v8, pfet_01v8, cap_mim_m3_1); ``sar_adc`` instantiates
``sar_logic``, the SAR logic of labs/03_sar_adc/logic (sar_logic.v mapped by Yosys to
sky130_fd_sc_hd cells, ``sar_logic.spice``; the benches include the kit's cell netlist).

Grading runs in two stages (README.md, "How it is graded"):

1. the cheap benches, at every corner of the form: the comparator (decision time, kickback,
   .noise), its offset over Monte Carlo, the array's bit weights (nominal and Monte Carlo)
   fed to a behavioural SAR loop (DNL, INL; also with the brief's matching, in Python), the
   sampling switch's tracking, and the carries' levels located with the XSPICE logic;
2. only when the comparator decides within its slot, the weights meet the DNL and INL rows
   and the switch tracks to half an LSB: the conversions. At transistor level (the logic as
   kit cells) a train around the major carries per corner (DNL/INL at the carries from the
   top-plate residues, supply current) and a train under digital-supply bounce; with the
   logic's XSPICE view the same train (which must give the same codes), the same train with
   ripple on AVDD (PSRR) and the coherent FFT (ENOB) with the comparator's noise injected on
   vcm (TRNOISE's white-noise waveform, drawn from a fixed seed) sized from the .noise
   result, checked by its own bench.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from anabist import AnabistError, corners as corners_mod, pdk, spec
from anabist.faults import Fault, edit, scale_param
from anabist.lab import read_params
from anabist.sim import Deck
from anabist.spec import Measurement

BLOCK = "sar_adc"
TITLE = "Lab 3: 8-bit 1 MS/s SAR ADC (binary MiM array, StrongARM, standard-cell logic)"
FILES = ("sar_adc.spice",)
HERE = Path(__file__).resolve().parent
LOGIC = {"transistor": HERE / "logic" / "sar_logic.spice", "xspice": HERE / "logic" / "sar_logic_xspice.spice"}
SUBCKTS = {
    "sar_dac": ("top", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "bd"),
    "sar_comp": ("inp", "inn", "clk", "q", "avdd", "avss"),
    "sar_analog": ("vin", "vref", "vcm", "clk", "smp", "c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "cmp",
                   "top", "avdd", "avss"),
    "sar_adc": ("vin", "vref", "vcm", "clk", "rstn", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "eoc",
                "avdd", "avss", "dvdd", "dvss"),
}
# the subckts the benches instantiate and the logic beside them, checked by anabist.rules
INTERFACE = {"sar_adc.spice": SUBCKTS}
EXTERNAL = {"sar_logic": LOGIC["transistor"]}
ON_CHIP = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1")
PARAMS = ("wu",)                                   # .param the checker itself reads

# ---- timing and stimuli
NBITS = 8
TCLK = 100e-9                  # 10 MHz: 10 cycles a conversion, 1 MS/s
FS = 1 / (10 * TCLK)
T0 = 151e-9                    # first counted rising edge; comparator edges 1 ns after each noise point
LOGIC_SETUP = 1e-9             # the logic's set-up before the next rising edge
SLOT = TCLK / 2 - LOGIC_SETUP  # the comparator decides while the clock is low
CARRIES = {"short": (64, 128, 192), "full": (32, 64, 96, 128, 160, 192, 224)}
TSTEP_TRAIN = "5n"             # residues: equal to 0.5 ns within 0.01 mV (NOTES.md)
OVERDRIVES_LSB = (0.1, 1.0)    # comparator decision time at these input differences
META_LSB = 1e-3                # gate: an input this small must be resolved within the slot
                               # (decision time extrapolated with the regeneration constant)
CLOAD = "5f"                   # comparator output load: a logic input and wiring
DAC_CTOP = 40e-15              # top-plate parasitic in the weight bench (switch + comparator)
MC_CHUNK = 10                  # offset Monte Carlo: seeds per ngspice session
OFFSET_SPAN, OFFSET_NBIS = 0.04, 13   # bisection window (V) and steps: 10 uV
SUPPLY_STEP = 0.1              # comparator offset at avdd and avdd + this (PSRR)
RIPPLE = (0.1, 1.37e6)         # AVDD ripple: amplitude V, frequency Hz (not related to fs)
BOUNCE = dict(amp=0.18, freq=250e6, tau=4e-9, fall=0.5, seed=3, step=0.5e-9, span=16e-9)
BOUNCE_CONV = 4                # conversions under bounce (after one clean conversion)
BOUNCE_CODE = 100.5            # DC input, in LSB (mid-code)
FFT = {"short": dict(n=128, m=53, chunk=32, logic="xspice"),
       "full": dict(n=256, m=103, chunk=16, logic="transistor")}
FFT_AMPLITUDE = 0.95           # of half the full scale
NOISE_F = (1e3, 1e11)          # .noise grid, Hz
NOISECHECK = dict(tclk=10e-9, lead=0.1e-9, ncyc=200, k=(-1.5, -0.5, 0.0, 0.5, 1.5), tstep="0.05n")
TRACK_TOL_LSB = 0.5            # gate: the switch must track a full-scale step to this
TRACK_CASES = ((0, 0.5), (255, 0.5), (255, 0.05), (0, 0.95))   # previous code, input / VREF
# The switch's worst corner is cold and slow at the lowest supply (highest threshold, least
# gate drive), not the short form's ss/1.62 V/125 C: the tracking bench always runs there too.
TRACK_EXTRA = (corners_mod.Corner("ss", 1.62, -40),)
DECISION_TOL_LSB = 0.25        # a decision against a residue larger than this is wrong

BRIEF_A = 2.8e-2               # the brief's MiM matching, 2.8 %.um (sigma of a unit = A / side)
BRIEF_DRAWS, BRIEF_SEED = 2000, 1


def lsb(corner) -> float:
    return corner.vdd / 2 ** NBITS


# ---------------------------------------------------------------- the design
def subckt_bodies(text: str) -> dict[str, tuple[tuple[str, ...], list[str]]]:
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        pins = tuple(t.lower() for t in m.group(2).split() if "=" not in t)
        lines = [ln.strip() for ln in m.group(3).splitlines() if ln.strip() and ln.strip()[0] not in "*$"]
        out[m.group(1).lower()] = (pins, lines)
    return out


def check_netlist(path: Path, src: str) -> None:
    """The four subcircuits with their pins; kit devices (or the design's own subcircuits,
    or sar_logic in sar_adc) only: no ideal element inside the block."""
    text = re.sub(r"\n\+", " ", path.read_text())
    bodies = subckt_bodies(text)
    for name, pins in SUBCKTS.items():
        if name not in bodies:
            raise AnabistError(f"{src}: no '.subckt {name} {' '.join(pins)}'")
        if bodies[name][0] != pins:
            raise AnabistError(f"{src}: pins of {name} are '{' '.join(bodies[name][0])}', must be '{' '.join(pins)}'")
    own = set(SUBCKTS) | {"sar_logic"}
    for name, (_, lines) in bodies.items():
        for line in lines:
            if line[0] == ".":
                continue
            words = [w for w in line.split() if "=" not in w]
            ok = line[0].lower() == "x" and (any(d in line for d in ON_CHIP) or words[-1].lower() in own)
            if not ok:
                raise AnabistError(f"{src}: '{line.split()[0]}' in {name} is not a kit device "
                                   f"(on chip only {', '.join(d.split('__')[1] for d in ON_CHIP)} and the "
                                   f"design's subcircuits)")
            if words[-1].lower() == "sar_logic" and name != "sar_adc":
                raise AnabistError(f"{src}: sar_logic belongs in sar_adc")


def design_params(ctx) -> dict[str, float]:
    path = ctx.design / "sar_adc.spice"
    p = read_params(path)
    missing = [k for k in PARAMS if k not in p]
    if missing:
        raise AnabistError(f"{ctx.src('sar_adc.spice')}: no .param {', '.join(missing)} (wu: MiM unit side, um)")
    check_netlist(path, ctx.src("sar_adc.spice"))
    return p


# ---------------------------------------------------------------- behavioural SAR and linearity
def trial_thresholds(w: np.ndarray, vref: float, vcm: float) -> np.ndarray:
    """Input level at which each trial code T = 1..255 decides (index T; [0] unused).

    w: weights of b0..b7 (top-plate voltage per volt on that bottom plate). The bottom plate
    of bit k sits at vref while bit k of the register is 0; the top plate samples vin with
    the register at 0x80, so at trial T: top = vin + vref sum_k w_k (b_k(128) - b_k(T)),
    and the comparator keeps the bit when top > vcm."""
    t = np.arange(2 ** NBITS)
    bits = (t[:, None] >> np.arange(NBITS)) & 1
    return vcm + vref * (bits - bits[128]) @ np.asarray(w[:NBITS], float)


def sar_codes(vin: np.ndarray, th: np.ndarray) -> np.ndarray:
    code = np.zeros(np.shape(vin), int)
    for k in range(NBITS - 1, -1, -1):
        trial = code | (1 << k)
        code = np.where(vin > th[trial], trial, code)
    return code


def linearity(th: np.ndarray) -> dict:
    """DNL and INL of the SAR with these trial thresholds, exactly: the code is constant
    between consecutive sorted thresholds. Code widths in LSB of the end-point line
    (first transition into code 1 to first transition into code 255); INL of each code's
    first transition against that line. A missing code has width 0 (DNL -1)."""
    n = 2 ** NBITS
    edges = np.sort(th[1:])
    probe = np.concatenate([[edges[0] - 1.0], (edges[:-1] + edges[1:]) / 2, [edges[-1] + 1.0]])
    codes = sar_codes(probe, th)                  # segment i lies between edges[i-1] and edges[i]
    width = np.zeros(n)
    np.add.at(width, codes[1:-1], np.diff(edges))
    first = np.full(n, np.nan)
    for c, lo in zip(codes[1:][::-1], edges[::-1]):  # lower edge of each code's first segment
        first[c] = lo
    t1, tn = first[1], first[n - 1]
    step = (tn - t1) / (n - 2)
    dnl = width[1:-1] / step - 1                  # codes 1 .. 254
    inl = (first[1:] - t1) / step - np.arange(n - 1)
    inl = np.where(np.isfinite(inl), inl, -1.0 - np.zeros_like(inl))   # a code never reached
    return dict(dnl=dnl, inl=inl, lsb=step, offset=t1, missing=int(np.sum(width[1:-1] == 0)))


def brief_mismatch(wu: float, dw: float, draws: int = BRIEF_DRAWS, seed: int = BRIEF_SEED) -> dict:
    """The hand analysis' statistics: every bit of n units drawn with sigma_u / sqrt(n),
    sigma_u = BRIEF_A / (wu + dw) (the kit's effective side), fixed seed; abs(mean) + 3 sigma
    of each code's DNL and INL over the draws, worst code."""
    rng = np.random.default_rng(seed)
    n = np.array([2.0 ** k for k in range(NBITS)] + [1.0])
    su = BRIEF_A / (wu + dw)
    dnl, inl = [], []
    for _ in range(draws):
        c = n * (1 + su / np.sqrt(n) * rng.standard_normal(len(n)))
        li = linearity(trial_thresholds(c / c.sum(), 1.0, 0.5))
        dnl.append(li["dnl"])
        inl.append(li["inl"])
    dnl, inl = np.array(dnl), np.array(inl)
    d3 = np.abs(dnl.mean(0)) + 3 * dnl.std(0)
    i3 = np.abs(inl.mean(0)) + 3 * inl.std(0)
    return dict(sigma_u=su, dnl3=float(d3.max()), dnl_code=int(np.argmax(d3)) + 1,
                inl3=float(i3.max()), inl_code=int(np.argmax(i3)) + 1)


# ---------------------------------------------------------------- conversion trains
def decode(v: dict, n: int, vhalf: float) -> tuple[np.ndarray, np.ndarray | None]:
    """Codes (n,) and residues (n, 8) from a convert bench's echo lines."""
    codes, res = [], []
    for j in range(n):
        lv = np.asarray(v[f"code_{j}"][0], float)
        if np.any(np.abs(lv - vhalf) < 0.5 * vhalf):
            raise AnabistError(f"conversion {j}: output bits at {', '.join(f'{x:.2f}' for x in lv)} V, not logic levels "
                               f"(an undefined state in the logic)")
        bits = lv > vhalf
        codes.append(int(sum(int(b) << k for k, b in enumerate(bits))))
        if f"res_{j}" in v:
            res.append(np.asarray(v[f"res_{j}"][0], float))
    return np.array(codes), (np.array(res) if res else None)


def trials(codes: np.ndarray) -> np.ndarray:
    """Trial code of each of the 8 comparisons of each conversion, from its final code."""
    out = np.zeros((len(codes), NBITS), int)
    for j, c in enumerate(codes):
        reg = 0
        for i in range(NBITS):
            k = NBITS - 1 - i
            out[j, i] = reg | (1 << k)
            reg |= c & (1 << k)
    return out


def train_linearity(vins: np.ndarray, codes: np.ndarray, res: np.ndarray, vcm: float, step: float,
                    near_only: bool = True) -> dict:
    """Levels L(T) = vin - (top - vcm) of the trials seen with the input within 1 LSB of them
    (only there is a level the transition: the sampled charge injection moves with vin); a
    straight line through them (the converter's LSB and offset);
    DNL at the codes whose two transitions were both seen and INL at every trial seen, in LSB.
    Decisions against a residue larger than DECISION_TOL_LSB are returned as wrong."""
    tr = trials(codes)
    r = res - vcm
    lv: dict[int, list[float]] = {}
    wrong = []
    for j in range(len(codes)):
        for i in range(NBITS):
            t = int(tr[j, i])
            lv.setdefault(t, []).append(vins[j] - r[j, i])
            kept = bool(codes[j] & (1 << (NBITS - 1 - i)))
            if (kept and r[j, i] < -DECISION_TOL_LSB * step) or (not kept and r[j, i] > DECISION_TOL_LSB * step):
                wrong.append((j, t, r[j, i] / step, int(kept)))
    # a level is the transition only when vin sits at it (the sampled charge injection moves
    # with vin): keep, for each trial, the observations from inputs within 1 LSB of it
    near = {}
    for t, obs in lv.items():
        obs = np.array(obs)
        d = np.abs(np.array([vins[j] for j, tt in _seen(tr, t)]) - obs)
        keep = d <= 1.01 * step if near_only else np.ones_like(d, bool)
        if keep.any():
            near[t] = obs[keep]
    if len(near) < 3:
        raise AnabistError("fewer than 3 trial levels were seen with the input at them")
    lv = {t: list(v) for t, v in near.items()}
    ts = np.array(sorted(lv))
    levels = np.array([np.mean(lv[t]) for t in ts])
    b, a = np.polyfit(ts, levels, 1)
    inl = (levels - a - b * ts) / b
    dnl = {int(t): float((np.mean(lv[t + 1]) - np.mean(lv[t])) / b - 1) for t in ts if t + 1 in lv}
    return dict(codes=ts, levels=levels, lsb=b, offset=a, inl=dict(zip(ts.tolist(), inl.tolist())),
                dnl=dnl, wrong=wrong)


def _seen(tr: np.ndarray, t: int) -> list[tuple[int, int]]:
    """(conversion, trial index) of every comparison made on trial code t, in order."""
    return [(int(j), int(i)) for j, i in np.argwhere(tr == t)]


def carry_inputs(corner, carries) -> list[float]:
    """Mid-code inputs either side of each major carry, at the ideal levels."""
    s = lsb(corner)
    return [x for c in carries for x in ((c - 0.5) * s, (c + 0.5) * s)]


# ---------------------------------------------------------------- FFT and noise
def sinad(codes: np.ndarray, m: int) -> dict:
    """Coherent record (m cycles, prime, in len(codes) = 2^k samples), no window."""
    x = np.asarray(codes, float)
    n = len(x)
    s = np.abs(np.fft.rfft(x - x.mean())) ** 2
    sig = s[m]
    nd = s[1:].sum() - sig
    harm = [((k * m + n // 2) % n - n // 2) for k in range(2, 6)]
    hb = sorted({abs(h) for h in harm})
    thd = 10 * math.log10(sum(s[h] for h in hb) / sig) if sig > 0 else math.nan
    v = 10 * math.log10(sig / nd) if nd > 0 else math.inf
    return dict(sinad=v, enob=(v - 1.76) / 6.02, thd=thd, spectrum=s, n=n, m=m)


def noise_sigma(f: np.ndarray, s: np.ndarray, t_int: float, f_lo: float) -> float:
    """rms of the input-referred noise one decision sees: the spectrum (V/rtHz) weighted by
    the integrating window of length t_int, |sinc(f t_int)|^2, from f_lo up."""
    ff = np.logspace(math.log10(max(f[0], f_lo)), math.log10(f[-1]), 4001)
    sf = np.exp(np.interp(np.log(ff), np.log(f), np.log(np.maximum(s, 1e-30))))
    y = sf ** 2 * np.sinc(ff * t_int) ** 2
    return float(math.sqrt(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(ff))))


def probit(offsets: np.ndarray, ones: np.ndarray, n: int) -> tuple[float, float]:
    """Maximum-likelihood (mean, sigma) of P(1) = Phi((x - mean) / sigma)."""
    from scipy.optimize import minimize
    from scipy.stats import norm
    x, k = np.asarray(offsets, float), np.asarray(ones, float)
    scale = max(np.ptp(x), 1e-6)

    def nll(p):
        pr = np.clip(norm.cdf((x - p[0] * scale) / (abs(p[1]) * scale + 1e-15)), 1e-9, 1 - 1e-9)
        return -np.sum(k * np.log(pr) + (n - k) * np.log(1 - pr))

    best = minimize(nll, [0.0, 0.3], method="Nelder-Mead", options=dict(xatol=1e-6, fatol=1e-9))
    return float(best.x[0] * scale), float(abs(best.x[1]) * scale)


def bounce_pwl(vdd: float, t_edges: list[float], fall_edges: list[float], tstop: float) -> list[tuple[float, float]]:
    """DVDD: a damped ringing after every clock edge (the logic's switching current through
    the supply's bond wire and its decoupling), amplitude drawn per edge (fixed seed)."""
    b = BOUNCE
    rng = np.random.default_rng(b["seed"])
    tt = np.arange(0.0, tstop, b["step"])
    v = np.full_like(tt, vdd)
    for te, scale in [(t, 1.0) for t in t_edges] + [(t, b["fall"]) for t in fall_edges]:
        a = b["amp"] * scale * rng.uniform(0.5, 1.0) * rng.choice((-1, 1))
        k = (tt >= te) & (tt < te + b["span"])
        x = tt[k] - te
        v[k] -= a * np.exp(-x / b["tau"]) * np.sin(2 * np.pi * b["freq"] * x)
    keep = np.ones_like(tt, bool)
    keep[1:-1] = np.abs(np.diff(v, 2)) > 1e-6      # drop the flat stretches
    keep[:1] = keep[-1:] = True
    return [(float(t), float(x)) for t, x in zip(tt[keep], v[keep])]


# ---------------------------------------------------------------- area estimate
def area_mm2(p: dict, netlist: Path) -> tuple[float, str]:
    """Estimate (Release 3 draws it): the array as a square of unit cells with a ring of
    dummies at the MiM pitch (capm.2a: 0.84 um between plates), each transistor as its
    drawn area plus contacts and spacing, the logic cells' Liberty area at 70 % use, and
    30 % for routing."""
    n_units = 2 ** NBITS
    side = math.ceil(math.sqrt(n_units)) + 2
    dac = (side * (p["wu"] + 0.84)) ** 2
    text = re.sub(r"\n\+", " ", netlist.read_text())
    names = {**p, "max": max, "min": min, "sqrt": math.sqrt}
    dev = 0.0
    bodies = subckt_bodies(text)
    counts = {"sar_analog": 1, "sar_comp": 1}     # sar_comp appears once, inside sar_analog
    for sub in counts:
        for line in bodies[sub][1]:
            if "fet_01v8" not in line and "cap_mim" not in line:
                continue
            kv = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))

            def val(key: str, default: str) -> float:
                return eval(kv.get(key, default).strip("{}"), {"__builtins__": {}}, names)  # noqa: S307

            w, length, m = val("W", "1"), val("L", "0.15"), val("m", "1")
            if "cap_mim" in line:      # outside the array (a bootstrap capacitor): plate + 0.84 um
                dev += m * (w + 0.84) * (length + 0.84)
            else:
                dev += m * (w + 1.0) * (length + 1.2)
    logic = liberty_area() / 0.7
    total = (dac + dev + logic) * 1.3
    return total * 1e-6, (f"array {dac:.0f} um2 ({side}x{side} units at {p['wu'] + 0.84:.2f} um), "
                           f"transistors and other MiMs {dev:.0f} um2, logic {logic:.0f} um2, +30 % routing")


def liberty_area() -> float:
    lib = (pdk.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    total = 0.0
    for cell in re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\S+)$", LOGIC["transistor"].read_text(), re.M):
        m = re.search(rf'cell \("{cell}"\)\s*\{{.*?\barea\s*:\s*([0-9.]+)', lib, re.S)
        total += float(m.group(1))
    return total


# ---------------------------------------------------------------- decks
def _common(ctx, corner) -> dict:
    return dict(corner=corner, view="schematic", dut=str((ctx.design / "sar_adc.spice").resolve()),
                vref=corner.vdd, vcm=corner.vdd / 2)


def comparator_deck(ctx, corner) -> Deck:
    s = lsb(corner)
    text = ctx.bench("comparator.spice.j2", **_common(ctx, corner), tclk=TCLK,
                     overdrives=[k * s for k in OVERDRIVES_LSB], cload=CLOAD, lsb=s, tstep="0.02n",
                     vhalf=corner.vdd / 2, vint=corner.vdd - 0.45, fnoise=NOISE_F)
    return Deck(f"comparator_{corner.name}", text, source=ctx.src("sar_adc.spice"),
                expects=("tdec_1", "tdec_2", "tint", "kick", "idd_comp"), timeout=900)


def offset_decks(ctx) -> list[Deck]:
    c = corners_mod.MC
    out = []
    for k in range(0, len(ctx.seeds), MC_CHUNK):
        seeds = ctx.seeds[k:k + MC_CHUNK]
        text = ctx.bench("offset.spice.j2", **_common(ctx, c), seeds=seeds, tclk=10e-9, cload=CLOAD,
                         tstep="0.02n", span=OFFSET_SPAN, nbis=OFFSET_NBIS, supplies=[c.vdd, c.vdd + SUPPLY_STEP])
        out.append(Deck(f"offset_mc_{k // MC_CHUNK}", text, source=ctx.src("sar_adc.spice"),
                        expects=("vos_0", "vos_1"), timeout=1800))
    return out


def dac_decks(ctx) -> list[Deck]:
    bits = [f"b{k}" for k in range(NBITS)] + ["bd"]
    out = []
    for name, c, seeds in (("dac_nominal", corners_mod.TYPICAL, []), ("dac_mc", corners_mod.MC, ctx.seeds)):
        text = ctx.bench("dac.spice.j2", **_common(ctx, c), bits=bits, ctop=DAC_CTOP, freq=1e6, seeds=seeds)
        out.append(Deck(name, text, source=ctx.src("sar_adc.spice"), expects=tuple(f"w_{b}" for b in bits)))
    return out


def track_corners(ctx) -> list:
    return list(ctx.corners) + [c for c in TRACK_EXTRA if c.name not in {k.name for k in ctx.corners}]


def track_deck(ctx, corner) -> Deck:
    text = ctx.bench("track.spice.j2", **_common(ctx, corner), tclk=TCLK, tlong=1e-6, t1=100e-9,
                     cases=[(prev, round(k * corner.vdd, 6)) for prev, k in TRACK_CASES], tstep="0.5n")
    return Deck(f"track_{corner.name}", text, source=ctx.src("sar_adc.spice"),
                expects=tuple(f"track_{i}" for i in range(len(TRACK_CASES))))


def vin_pwl(vins: list[float]) -> list[tuple[float, float]]:
    """Input of conversion j, changed half-way through conversion j-1."""
    pwl = [(0.0, vins[0])]
    for j in range(1, len(vins)):
        t = T0 + (10 * (j - 1) + 5) * TCLK
        pwl += [(t, vins[j - 1]), (t + 1e-9, vins[j])]
    return pwl


def convert_deck(ctx, name: str, corner, logic: str, vins=None, sine=None, nconv=None, noise=None,
                 avdd_src=None, dvdd_pwl=None, residues=True, trtol=None, timeout=3600) -> Deck:
    n = nconv or len(vins)
    kw = _common(ctx, corner)
    text = ctx.bench("convert.spice.j2", **kw, logic=logic, cells=str(pdk.stdcell_spice()),
                     logic_net=str(LOGIC[logic]), noise=noise, tclk=TCLK, t0=T0,
                     vin_pwl=vin_pwl(vins) if vins is not None else None, vin_sine=sine,
                     avdd_src=avdd_src, dvdd_pwl=dvdd_pwl, tstep=TSTEP_TRAIN, tstop=T0 + 10 * n * TCLK,
                     nconv=n, residues=residues, supply_current=True, trtol=trtol)
    return Deck(name, text, source=ctx.src("sar_adc.spice"), expects=("code_0", "current"), timeout=timeout)


def noise_pwl(v0: float, rms: float, nt: float, tstop: float, seed: int) -> list[tuple[float, float]]:
    """White Gaussian noise of ``rms`` around v0, a new value every nt and linear between:
    TRNOISE(rms nt 0 0)'s waveform, drawn here from a fixed seed. ngspice 45 does not seed
    TRNOISE (setseed, .options seed and rndseed all left it different run to run: ENOB moved
    by 0.14 bit), so the benches take this PWL and repeat exactly."""
    n = int(math.ceil(tstop / nt)) + 2
    x = np.random.default_rng(seed).standard_normal(n)
    return [(k * nt, v0 + rms * x[k]) for k in range(n)]


def noise_decks(ctx, sigma: float, form: str) -> list[Deck]:
    c = corners_mod.TYPICAL
    f = FFT[form]
    out = []
    nc = NOISECHECK
    seed = corners_mod.FIRST_SEED
    text = ctx.bench("noisecheck.spice.j2", **_common(ctx, c), rms=sigma, tclk=nc["tclk"], lead=nc["lead"],
                     offsets=[k * sigma for k in nc["k"]], ncyc=nc["ncyc"], tstep=nc["tstep"], vhalf=c.vdd / 2,
                     seed=seed, noise_pwl=noise_pwl(c.vdd / 2, sigma, nc["tclk"], nc["ncyc"] * nc["tclk"], seed))
    out.append(Deck("noisecheck", text, source=ctx.src("sar_adc.spice"), expects=("ones_0",), timeout=1800))
    amp = FFT_AMPLITUDE * c.vdd / 2
    fin = f["m"] * FS / f["n"]
    for k in range(0, f["n"], f["chunk"]):
        # sample j of the record is conversion j - k of this chunk; the sine keeps its phase
        phase = 360.0 * ((f["m"] * k / f["n"] - fin * T0) % 1.0)
        sine = dict(vo=c.vdd / 2, va=amp, freq=fin, td=0, phase=phase)
        out.append(convert_deck(ctx, f"fft_{k // f['chunk']}", c, f["logic"], sine=sine, nconv=f["chunk"],
                                noise=dict(rms=sigma, nt=TCLK, seed=seed + 1 + k // f["chunk"],
                                           pwl=noise_pwl(c.vdd / 2, sigma, TCLK, T0 + 10 * f["chunk"] * TCLK,
                                                         seed + 1 + k // f["chunk"])),
                                residues=False, trtol=1,
                                timeout=7200 if f["logic"] == "transistor" else 1800))
    return out


# ---------------------------------------------------------------- measuring
# rows of stage 2 (conversions); the rows each family of stage 1 gives
LATER = ("adc.dnl", "adc.inl", "adc.enob", "adc.bounce", "adc.psrr", "adc.idd", "adc.fom", "adc.equiv",
         "adc.noise_check")
STAGE1 = {"offset": ("adc.offset",), "comparator": ("adc.tdec", "adc.kick", "adc.comp_noise"),
          "track": ("adc.track",), "dac": ("adc.dnl", "adc.inl")}


def measure(ctx) -> list[Measurement]:
    p = design_params(ctx)
    ms: list[Measurement] = []
    data = ctx.data
    data.update(params=p, mc=True)

    def put(rid: str, value, corner: str, view: str = "schematic", detail: str = "") -> None:
        ms.append(Measurement(rid, value, corner, view, detail))

    # ---------------- stage 1: comparator, offset, weights, tracking
    # longest first: on two cores the last deck to start decides the wall time. Stage 2 needs
    # all of stage 1; a grade of some rows only (a planted fault's) runs the families they need.
    need2 = ctx.wants(*LATER)
    fam = {k: need2 or ctx.wants(*rows) for k, rows in STAGE1.items()}
    tcorners = track_corners(ctx)
    decks = (offset_decks(ctx) if fam["offset"] else []) + \
            ([comparator_deck(ctx, c) for c in ctx.corners] if fam["comparator"] else []) + \
            ([track_deck(ctx, c) for c in tcorners] if fam["track"] else []) + \
            (dac_decks(ctx) if fam["dac"] else []) + \
            ([convert_deck(ctx, f"locate_{c.name}", c, "xspice", vins=carry_inputs(c, CARRIES[ctx.form]))
              for c in ctx.corners] if need2 else [])
    ctx.say(f"stage 1: {len(decks)} decks (comparator and tracking at {', '.join(c.name for c in tcorners)}; "
            f"offset and weights over {len(ctx.seeds)} seeds)")
    res = {r.deck.name: r for r in ctx.run(decks)}
    gate: list[str] = []

    comp = data.setdefault("comparator", {})
    for c in ctx.corners if fam["comparator"] else ():
        r = res[f"comparator_{c.name}"]
        if not r.ok:
            put("adc.tdec", None, c.name, detail=r.error)
            gate.append(r.error)
            continue
        s = lsb(c)
        td = {k: max(r.values[f"tdec_{i + 1}"][0][1:]) for i, k in enumerate(OVERDRIVES_LSB)}
        k0, kmax, kmin, k1 = r.values["kick"][0]
        nz = r.table("noise.txt")
        f, sn = nz["frequency"], nz["inoise_spectrum"]
        t_int = r.get("tint")
        fft = FFT[ctx.form]
        sigma = noise_sigma(f, sn, t_int, FS / fft["n"]) if t_int > 0 else math.nan
        comp[c.name] = dict(tdec=td, t_int=t_int, kick_peak=max(kmax - k0, k0 - kmin) / s, kick_res=(k1 - k0) / s,
                            sigma=sigma, idd=r.get("idd_comp"), f=f, sn=sn, white=float(np.median(sn[f > 1e8])))
        t = td[OVERDRIVES_LSB[0]]
        put("adc.tdec", t * 1e9 if np.isfinite(t) else None, c.name,
            detail=f"{OVERDRIVES_LSB[0]:g} LSB input; {td[OVERDRIVES_LSB[1]] * 1e9:.2f} ns at {OVERDRIVES_LSB[1]:g} LSB")
        put("adc.kick", abs(k1 - k0) / s, c.name, detail=f"peak {comp[c.name]['kick_peak']:.2f} LSB during evaluation")
        put("adc.comp_noise", sigma * 1e3, c.name, detail=f"t_int {t_int * 1e12:.0f} ps")
        # regeneration: t grows by tau ln(1/x) for smaller inputs; extrapolate to META_LSB
        t1 = td[OVERDRIVES_LSB[1]]
        tau = (t - t1) / math.log(OVERDRIVES_LSB[1] / OVERDRIVES_LSB[0])
        t_meta = t + max(tau, 0.0) * math.log(OVERDRIVES_LSB[0] / META_LSB)
        comp[c.name].update(tau=tau, t_meta=t_meta)
        if not (np.isfinite(t_meta) and t_meta <= SLOT):
            gate.append(f"the comparator does not resolve a {META_LSB:g} LSB input within its {SLOT * 1e9:.0f} ns "
                        f"slot at {c.name} ({'no decision' if not np.isfinite(t) else f'{t * 1e9:.1f} ns at {OVERDRIVES_LSB[0]:g} LSB, {t_meta * 1e9:.1f} ns extrapolated'})")

    # offset over Monte Carlo, at avdd and avdd + SUPPLY_STEP
    vos, vos2, bad = [], [], []
    for d in [d for d in decks if d.name.startswith("offset_mc_")]:
        r = res[d.name]
        if not r.ok:
            bad.append(r.error)
            continue
        vos += list(r.samples("vos_0"))
        vos2 += list(r.samples("vos_1"))
    vos, vos2 = np.array(vos), np.array(vos2)
    mcn = f"mc({len(ctx.seeds)})"
    if bad or len(vos) < len(ctx.seeds) or not np.all(np.isfinite(vos)):
        why = bad[0] if bad else f"{len(ctx.seeds) - int(np.sum(np.isfinite(vos)))} offset samples failed"
        put("adc.offset", None, mcn, detail=why)
        data["offset"] = None
    else:
        sd = float(np.std(vos, ddof=1))
        drift = float(np.max(np.abs(vos2 - vos)) / SUPPLY_STEP)
        data["offset"] = dict(vos=vos, vos2=vos2, sigma=sd, drift=drift)
        put("adc.offset", (abs(float(np.mean(vos))) + 3 * sd) * 1e3, mcn,
            detail=f"mean {np.mean(vos) * 1e3:+.2f} mV, sigma {sd * 1e3:.2f} mV")

    # weights and the behavioural SAR loop
    c0 = corners_mod.TYPICAL
    lin = data.setdefault("linearity", {})
    for name, where in (("dac_nominal", "tt"), ("dac_mc", mcn)) if fam["dac"] else ():
        r = res[name]
        if not r.ok:
            put("adc.dnl", None, where, "weights", r.error)
            put("adc.inl", None, where, "weights", r.error)
            gate.append(r.error)
            continue
        w = np.array([r.samples(f"w_b{k}") for k in range(NBITS)]).T        # samples x bits
        worst = (0.0, 0.0, None, None)
        for i, wi in enumerate(w):
            li = linearity(trial_thresholds(wi, c0.vdd, c0.vdd / 2))
            d, n = float(np.max(np.abs(li["dnl"]))), float(np.max(np.abs(li["inl"])))
            if not (np.isfinite(d) and np.isfinite(n)):
                d = n = math.inf
            lin.setdefault(name, []).append(li)
            worst = (max(worst[0], d), max(worst[1], n), i if d >= worst[0] else worst[2], li)
        lin[name + "_weights"] = w
        det = "nominal weights" if name == "dac_nominal" else f"worst of {len(w)} samples"
        put("adc.dnl", worst[0], where, "weights", det)
        put("adc.inl", worst[1], where, "weights", det)
        rows = spec.load()
        for rid, v in (("adc.dnl", worst[0]), ("adc.inl", worst[1])):
            if rid in rows and not rows[rid].passes(v):
                gate.append(f"the array's weights give {rid.split('.')[1].upper()} {v:.2f} LSB ({det})")

    # the brief's mismatch (the hand analysis sized the unit with it; the kit's is 6x smaller)
    dw = pdk.model_param("continuous/parameters_cap_nom.spice", "sw_cap_mim_dw")[0] * 1e6   # um
    bm = brief_mismatch(p["wu"], dw)
    data["brief_mismatch"] = bm
    put("adc.dnl_brief", bm["dnl3"], f"mc({BRIEF_DRAWS}) A={BRIEF_A * 100:g}%um", "weights",
        f"code {bm['dnl_code']}; sigma of a unit {bm['sigma_u'] * 100:.2f} %")
    put("adc.inl_brief", bm["inl3"], f"mc({BRIEF_DRAWS}) A={BRIEF_A * 100:g}%um", "weights", f"code {bm['inl_code']}")

    # tracking
    trk = data.setdefault("track", {})
    for c in tcorners if fam["track"] else ():
        r = res[f"track_{c.name}"]
        if not r.ok:
            put("adc.track", None, c.name, detail=r.error)
            gate.append(r.error)
            continue
        e = np.array([abs(r.values[f"track_{i}"][0][1]) for i in range(len(TRACK_CASES))]) / lsb(c)
        trk[c.name] = e
        prev, k = TRACK_CASES[int(np.argmax(e))]
        put("adc.track", float(e.max()), c.name, detail=f"code {prev} before, input {k:g} x VREF")
        if e.max() > TRACK_TOL_LSB:
            gate.append(f"the sampling switch leaves {e.max():.2f} LSB of a full-scale step after one clock "
                        f"period at {c.name} (tracking bench; {TRACK_TOL_LSB:g} LSB needed)")

    # carry levels (XSPICE logic): the trains' inputs go half an LSB either side of them, so
    # that no decision of a train sits on the comparator's threshold
    levels = {}
    for c in ctx.corners if need2 else ():
        r = res[f"locate_{c.name}"]
        vins = np.array(carry_inputs(c, CARRIES[ctx.form]))
        try:
            if not r.ok:
                raise AnabistError(r.error)
            codes, rs = decode(r.values, len(vins), c.vdd / 2)
            tl = train_linearity(vins, codes, rs, c.vdd / 2, lsb(c), near_only=False)
            lv = dict(zip(tl["codes"].tolist(), tl["levels"].tolist()))
            levels[c.name] = (np.array([lv[k] for k in CARRIES[ctx.form]]), tl["lsb"])
        except (AnabistError, KeyError) as e:
            gate.append(f"the carry levels could not be located at {c.name} ({e})")

    # ---------------- stage 2: conversions
    if not need2:
        data["gate"] = gate
        a, det = area_mm2(p, ctx.design / "sar_adc.spice")
        put("adc.area", a, "estimate", "estimate", det)
        return ms
    later = LATER
    if gate:
        why = "not simulated: " + gate[0] + (f" (and {len(gate) - 1} more)" if len(gate) > 1 else "")
        data["gate"] = gate
        for rid in later:
            put(rid, None, "-", "transistor", why)
        a, det = area_mm2(p, ctx.design / "sar_adc.spice")
        put("adc.area", a, "estimate", "estimate", det)
        data["measurements"] = ms
        return ms

    sigma = comp[c0.name]["sigma"]
    decks = []
    trains = {}
    for c in ctx.corners:
        lv, step = levels[c.name]
        vins = [float(x) for l in lv for x in (l - step / 2, l + step / 2)]
        trains[c.name] = vins
        decks.append(convert_deck(ctx, f"train_{c.name}", c, "transistor", vins=vins))
        decks.append(convert_deck(ctx, f"equiv_{c.name}", c, "xspice", vins=vins))
        amp, fr = RIPPLE
        decks.append(convert_deck(ctx, f"psrr_{c.name}", c, "xspice", vins=vins,
                                  avdd_src=f"SIN({c.vdd} {amp} {fr})"))
    nb = BOUNCE_CONV + 1
    tstop = T0 + 10 * nb * TCLK
    rises = [T0 + k * TCLK for k in range(10, 10 * nb)]
    falls = [t + TCLK / 2 for t in rises]
    vb = BOUNCE_CODE * lsb(c0)
    decks.append(convert_deck(ctx, "bounce", c0, "transistor", vins=[vb] * nb,
                              dvdd_pwl=bounce_pwl(c0.vdd, rises, falls, tstop)))
    decks += noise_decks(ctx, sigma, ctx.form)
    order = ("bounce", "train_", "noisecheck", "fft_", "equiv_", "psrr_")        # longest first
    decks.sort(key=lambda d: next(i for i, p in enumerate(order) if d.name.startswith(p)))
    ctx.say(f"stage 2: {len(decks)} decks (transistor-level trains at {', '.join(c.name for c in ctx.corners)}, "
            f"bounce, XSPICE equivalence and PSRR, FFT of {FFT[ctx.form]['n']} points, noise check)")
    res = {r.deck.name: r for r in ctx.run(decks)}

    # trains: DNL/INL at the carries, current, equivalence, PSRR
    tr_data = data.setdefault("trains", {})
    equiv_ok = True
    equiv_why = ""
    off = data.get("offset")
    for c in ctx.corners:
        vins = np.array(trains[c.name])
        s = lsb(c)
        r = res[f"train_{c.name}"]
        if not r.ok:
            for rid in ("adc.dnl", "adc.inl", "adc.idd"):
                put(rid, None, c.name, "transistor", r.error)
            equiv_ok, equiv_why = False, r.error
            continue
        try:
            codes, rs = decode(r.values, len(vins), c.vdd / 2)
        except AnabistError as e:
            for rid in ("adc.dnl", "adc.inl", "adc.idd"):
                put(rid, None, c.name, "transistor", f"{r.deck.source}: {e}")
            equiv_ok, equiv_why = False, str(e)
            continue
        ia, idg, ir = (-x for x in r.values["current"][0])
        try:
            tl = train_linearity(vins, codes, rs, c.vdd / 2, s)
        except AnabistError as e:
            tl = dict(wrong=[(0, 0, 0.0, 0)], why=str(e), dnl={}, inl={}, lsb=math.nan, offset=math.nan)
        itot = ia + idg + ir
        tr_data[c.name] = dict(vins=vins, codes=codes, res=rs, lin=tl, current=(ia, idg, ir))
        if "why" in tl:
            put("adc.dnl", None, c.name, "transistor", f"{r.deck.source}: {tl['why']}")
            put("adc.inl", None, c.name, "transistor", f"{r.deck.source}: {tl['why']}")
        elif tl["wrong"]:
            j, t, rr, kept = tl["wrong"][0]
            why = (f"conversion {j} (vin {vins[j]:.4f} V): the comparator {'kept' if kept else 'dropped'} trial "
                   f"{t} on a residue of {rr:+.2f} LSB: the transistor-level conversion is wrong")
            put("adc.dnl", None, c.name, "transistor", why)
            put("adc.inl", None, c.name, "transistor", why)
        else:
            kd = max(tl["dnl"], key=lambda k: abs(tl["dnl"][k]))
            ki = max(tl["inl"], key=lambda k: abs(tl["inl"][k]))
            put("adc.dnl", abs(tl["dnl"][kd]), c.name, "transistor",
                f"code {kd}, from top-plate residues of {len(vins)} conversions")
            put("adc.inl", abs(tl["inl"][ki]), c.name, "transistor",
                f"transition {ki}, line through the {len(tl['codes'])} levels seen at the carries")
        put("adc.idd", itot * 1e6, c.name, "transistor",
            f"AVDD {ia * 1e6:.2f}, DVDD {idg * 1e6:.2f}, VREF {ir * 1e6:.2f} uA")
        # the XSPICE view on the same inputs
        e = res[f"equiv_{c.name}"]
        try:
            xc, xr = decode(e.values, len(vins), c.vdd / 2) if e.ok else (None, None)
        except AnabistError as err:
            e.error = f"{e.deck.source}: XSPICE logic: {err}"
        if not e.ok:
            equiv_ok, equiv_why = False, e.error
            put("adc.equiv", None, c.name, "xspice", e.error)
        else:
            tr_data[c.name].update(xcodes=xc, xres=xr)
            ndiff = int(np.sum(xc != codes))
            put("adc.equiv", float(ndiff), c.name, "xspice",
                f"{len(vins)} conversions; residues within {np.max(np.abs(xr - rs)) * 1e3:.2f} mV")
            if ndiff:
                equiv_ok = False
                equiv_why = (f"the XSPICE logic gives other codes than the transistor-level logic at {c.name} "
                             f"({ndiff} of {len(vins)}): its FFT does not stand for the block")
            q = res[f"psrr_{c.name}"]
            if not q.ok:
                put("adc.psrr", None, c.name, "xspice", q.error)
            else:
                try:
                    qc, qr = decode(q.values, len(vins), c.vdd / 2)
                except AnabistError as err:
                    put("adc.psrr", None, c.name, "xspice", f"{q.deck.source}: {err}")
                    continue
                same = trials(qc) == trials(xc)
                dres = float(np.max(np.abs((qr - xr)[same]))) if same.any() else math.inf
                comp_part = (off["drift"] * RIPPLE[0]) if off else 0.0
                err = dres + comp_part
                psrr = 20 * math.log10(RIPPLE[0] / err) if err > 0 else 120.0
                tr_data[c.name].update(psrr=psrr, psrr_top=dres, psrr_comp=comp_part)
                put("adc.psrr", psrr, c.name, "xspice",
                    f"{RIPPLE[0] * 1e3:.0f} mV at {RIPPLE[1] / 1e6:.2f} MHz on AVDD: top plate {dres * 1e3:.3f} mV, "
                    f"comparator drift {comp_part * 1e3:.3f} mV")

    # bounce
    r = res["bounce"]
    if not r.ok:
        put("adc.bounce", None, c0.name, "transistor", r.error)
    else:
        try:
            codes, rs = decode(r.values, nb, c0.vdd / 2)
        except AnabistError as err:
            codes, rs = None, f"{r.deck.source}: {err}"
    if r.ok and codes is None:
        put("adc.bounce", None, c0.name, "transistor", rs)
    elif r.ok:
        spread = int(codes.max() - codes.min())
        d_last = float(np.max(np.abs(rs[1:, -1] - rs[0, -1])) / lsb(c0))
        data["bounce"] = dict(codes=codes, res=rs, spread=spread, dres=d_last)
        put("adc.bounce", float(spread), c0.name, "transistor",
            f"codes {', '.join(map(str, codes))} (first without bounce); last residue moved {d_last:.3f} LSB")

    # noise check and the FFT
    nc = res["noisecheck"]
    if not nc.ok:
        put("adc.noise_check", None, c0.name, detail=nc.error)
    else:
        pts = np.array([nc.values[f"ones_{i}"][0] for i in range(len(NOISECHECK["k"]))])
        mu, sg = probit(pts[:, 0], pts[:, 1], NOISECHECK["ncyc"])
        data["noisecheck"] = dict(points=pts, mean=mu, sigma=sg, injected=sigma)
        put("adc.noise_check", abs(sg / sigma - 1) * 100, c0.name,
            detail=f"injected {sigma * 1e3:.3f} mV rms, seen {sg * 1e3:.3f} mV by {NOISECHECK['ncyc']} decisions x "
                   f"{len(NOISECHECK['k'])} levels")
    f = FFT[ctx.form]
    chunks = [res[f"fft_{k}"] for k in range(f["n"] // f["chunk"])]
    bad = [x for x in chunks if not x.ok]
    view = f["logic"]
    fcodes = None
    if bad:
        put("adc.enob", None, c0.name, view, bad[0].error)
    elif view == "xspice" and not equiv_ok:
        put("adc.enob", None, c0.name, view, "not valid: " + equiv_why)
    else:
        try:
            fcodes = np.concatenate([decode(x.values, f["chunk"], c0.vdd / 2)[0] for x in chunks])
        except AnabistError as err:
            put("adc.enob", None, c0.name, view, f"{chunks[0].deck.source}: FFT record: {err}")
    if fcodes is not None:
        sd = sinad(fcodes, f["m"])
        data["fft"] = dict(codes=fcodes, **sd)
        put("adc.enob", sd["enob"], c0.name, view,
            f"{f['n']} points, {f['m']} cycles ({f['m'] * FS / f['n'] / 1e3:.1f} kHz), no window; "
            f"SINAD {sd['sinad']:.2f} dB, THD {sd['thd']:.1f} dB; comparator noise {sigma * 1e3:.2f} mV rms")
        if c0.name in tr_data:
            ia, idg, ir = tr_data[c0.name]["current"]
            power = (ia + idg + ir) * c0.vdd
            fom = power / (2 ** sd["enob"] * FS)
            data["fom"] = fom
            put("adc.fom", fom * 1e15, c0.name, view, f"{power * 1e6:.1f} uW at 1 MS/s")

    a, det = area_mm2(p, ctx.design / "sar_adc.spice")
    put("adc.area", a, "estimate", "estimate", det)
    data["measurements"] = ms
    return ms


# ---------------------------------------------------------------- planted faults
def _open_msb_unit(design: Path) -> None:
    edit(design / "sar_adc.spice", "m=128 mult=128", "m=127 mult=127")


def _shrink_tail(design: Path) -> None:
    scale_param(design / "sar_adc.spice", "wtail", 0.21)          # 2 um -> 0.42 um (minimum)
    scale_param(design / "sar_adc.spice", "ltail", 100.0)         # 0.15 um -> 15 um


def _small_switch(design: Path) -> None:
    scale_param(design / "sar_adc.spice", "wsn", 1 / 16)          # 8 um -> 0.5 um


FAULTS = [
    Fault("msb_unit_open", "one of the 128 MSB unit capacitors left unconnected (m=127): the 127/128 carry "
          "misses a code", "adc.dnl", apply=_open_msb_unit),
    Fault("comp_tail_shrunk", "comparator tail 0.42/15 um instead of 2/0.15 um: too slow to resolve small "
          "inputs in its slot at ss 1.62 V 125 C", "adc.tdec", apply=_shrink_tail),
    Fault("switch_mis_sized", "sampling switch at 1/16 of its width (0.5 um): at ss 1.62 V 125 C it cannot "
          "track a full-scale step in one clock period", "adc.track", apply=_small_switch),
]


# ---------------------------------------------------------------- datasheet
def plots(ctx, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = ctx.data
    out = []
    lin = d.get("linearity", {})
    if lin.get("dac_nominal"):
        fig, ax = plt.subplots(2, 1, figsize=(10, 6), sharex=True)
        for li, style, lab in ([(x, "-", None) for x in lin.get("dac_mc", [])[:10]] +
                               [(lin["dac_nominal"][0], "k-", "nominal")]):
            kw = dict(lw=0.6, alpha=0.5) if lab is None else dict(lw=1.2, label=lab)
            ax[0].plot(np.arange(1, 255), li["dnl"], style if lab else "-", **kw)
            ax[1].plot(np.arange(1, 256), li["inl"], style if lab else "-", **kw)
        for c, tv in d.get("trains", {}).items():
            tl = tv["lin"]
            ax[0].plot(list(tl["dnl"]), list(tl["dnl"].values()), "o", ms=4, label=f"transistor {c}")
            ax[1].plot(list(tl["inl"]), list(tl["inl"].values()), "o", ms=3, label=f"transistor {c}")
        ax[0].set(ylabel="DNL, LSB", title="DNL/INL: weights (nominal, 10 of the Monte Carlo samples) "
                  "and transistor-level levels at the carries")
        ax[1].set(xlabel="code", ylabel="INL, LSB")
        for a in ax:
            a.grid(True, alpha=0.3)
            a.legend(fontsize=6, ncol=4)
        fig.tight_layout()
        out.append(outdir / "dnl_inl.png")
        fig.savefig(out[-1], dpi=110)
        plt.close(fig)
    fft = d.get("fft")
    if fft:
        fig, ax = plt.subplots(figsize=(10, 4))
        s = fft["spectrum"]
        db = 10 * np.log10(np.maximum(s / s.max(), 1e-15))
        ax.plot(np.arange(len(s)) * FS / fft["n"] / 1e3, db, ".-", lw=0.8)
        ax.set(xlabel="kHz", ylabel="dB (carrier = 0)", ylim=(-100, 5),
               title=f"FFT, {fft['n']} points, {fft['m']} cycles, no window: SINAD {fft['sinad']:.2f} dB, "
                     f"ENOB {fft['enob']:.2f}")
        ax.grid(True, alpha=0.3)
        fig.tight_layout()
        out.append(outdir / "fft.png")
        fig.savefig(out[-1], dpi=110)
        plt.close(fig)
    comp = d.get("comparator", {})
    if comp:
        fig, ax = plt.subplots(1, 2, figsize=(11, 4))
        names = list(comp)
        for k in OVERDRIVES_LSB:
            ax[0].plot(names, [comp[n]["tdec"][k] * 1e9 for n in names], "o-", label=f"{k:g} LSB")
        ax[0].set(ylabel="ns", title="comparator decision time (clock edge to latched q)")
        ax[0].legend()
        ax[0].grid(True, alpha=0.3)
        for n in names:
            ax[1].loglog(comp[n]["f"], comp[n]["sn"] * 1e9, label=n)
        ax[1].set(xlabel="Hz", ylabel="nV/rtHz", title="comparator input-referred noise (static, xp/xn clamped)")
        ax[1].legend(fontsize=7)
        ax[1].grid(True, alpha=0.3, which="both")
        fig.tight_layout()
        out.append(outdir / "comparator.png")
        fig.savefig(out[-1], dpi=110)
        plt.close(fig)
    off = d.get("offset")
    if off or lin.get("dac_mc"):
        fig, ax = plt.subplots(1, 3, figsize=(13, 3.8))
        if off:
            ax[0].hist(off["vos"] * 1e3, bins=12)
            ax[0].set(xlabel="mV", title=f"comparator offset, sigma {off['sigma'] * 1e3:.2f} mV")
        if lin.get("dac_mc"):
            ax[1].hist([np.max(np.abs(x["dnl"])) for x in lin["dac_mc"]], bins=12)
            ax[1].set(xlabel="LSB", title="max abs(DNL) per Monte Carlo sample")
            ax[2].hist([np.max(np.abs(x["inl"])) for x in lin["dac_mc"]], bins=12)
            ax[2].set(xlabel="LSB", title="max abs(INL) per Monte Carlo sample")
        fig.tight_layout()
        out.append(outdir / "mc_histograms.png")
        fig.savefig(out[-1], dpi=110)
        plt.close(fig)
    # the datasheet's figures are committed beside it (the issue asks for them in the repository)
    keep = HERE / "plots"
    keep.mkdir(exist_ok=True)
    for p in out:
        (keep / p.name).write_bytes(p.read_bytes())
    d["committed_plots"] = [p.name for p in out]
    return out


GOALS = {"adc.dnl": ("<=", 0.3), "adc.inl": ("<=", 0.5), "adc.enob": (">=", 7.6), "adc.psrr": (">=", 55.0),
         "adc.idd": ("<=", 40.0), "adc.fom": ("<=", 150.0)}


def notes(ctx) -> str:
    d = ctx.data
    if "params" not in d:
        return ""
    lines = ["## Figures beside the rows", ""]
    if d.get("gate"):
        lines += ["Conversions not simulated: " + "; ".join(d["gate"]), ""]
    comp = d.get("comparator", {})
    if comp:
        lines += ["| corner | decision 0.1 LSB ns | decision 1 LSB ns | t_int ps | white noise nV/rtHz | "
                  "noise rms mV | kick peak LSB | kick residual LSB | current uA |", "|---|---|---|---|---|---|---|---|---|"]
        for n, cv in comp.items():
            lines.append(f"| {n} | {cv['tdec'][OVERDRIVES_LSB[0]] * 1e9:.3f} | {cv['tdec'][OVERDRIVES_LSB[1]] * 1e9:.3f} | "
                         f"{cv['t_int'] * 1e12:.0f} | {cv['white'] * 1e9:.2f} | {cv['sigma'] * 1e3:.3f} | "
                         f"{cv['kick_peak']:.3f} | {cv['kick_res']:+.4f} | {cv['idd'] * 1e6:.2f} |")
        lines.append("")
    off = d.get("offset")
    if off:
        lines += [f"Comparator offset over {len(off['vos'])} samples (tt_mm): mean {np.mean(off['vos']) * 1e3:+.2f} mV, "
                  f"sigma {off['sigma'] * 1e3:.2f} mV; drift with AVDD (worst sample) {off['drift'] * 1e3:.2f} mV/V.", ""]
    nc = d.get("noisecheck")
    if nc:
        lines += [f"Noise injection check: white noise (TRNOISE waveform, fixed seed) of {nc['injected'] * 1e3:.3f} mV rms; the comparator's decisions "
                  f"give {nc['sigma'] * 1e3:.3f} mV rms (offset {nc['mean'] * 1e3:+.3f} mV).", ""]
    for c, tv in d.get("trains", {}).items():
        tl = tv["lin"]
        lines.append(f"- transistor-level train at {c}: codes {', '.join(map(str, tv['codes']))}; XSPICE view "
                     f"{', '.join(map(str, tv.get('xcodes', [])))}; LSB {tl['lsb'] * 1e3:.4f} mV, offset "
                     f"{tl['offset'] * 1e3:+.2f} mV; DNL at the carries " +
                     ", ".join(f"{k}: {v:+.3f}" for k, v in tl["dnl"].items()) +
                     (f"; PSRR {tv['psrr']:.1f} dB" if "psrr" in tv else ""))
    if d.get("trains"):
        lines.append("")
    ms = d.get("measurements", [])
    if ms:
        lines += ["## Goals of the issue (worst case)", "", "| row | goal | worst | met |", "|---|---|---|---|"]
        for rid, (op, g) in GOALS.items():
            vals = [m.value for m in ms if m.row == rid and m.valid]
            if not vals:
                continue
            w = max(vals) if op == "<=" else min(vals)
            lines.append(f"| {rid} | {op} {g:g} | {w:.4g} | {'yes' if (w <= g if op == '<=' else w >= g) else 'no'} |")
        lines.append("")
    if ms:
        lines += ["## Every measurement", "", "| row | corner | view | value | detail |", "|---|---|---|---|---|"]
        for m in ms:
            v = "-" if not m.valid else f"{m.value:.4g}"
            lines.append(f"| {m.row} | {m.corner} | {m.view} | {v} | {m.detail.replace('|', '/')} |")
        lines.append("")
    if d.get("committed_plots"):
        lines += ["## Figures", ""] + [f"![{n}](plots/{n})" for n in d["committed_plots"]] + [""]
    return "\n".join(lines)
