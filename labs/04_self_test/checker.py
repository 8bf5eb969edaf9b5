"""Checker of Lab 4 (labs/04_self_test): the LNA's self-test, from RF stimulus to ADC codes.

The design folder holds ``self_test.spice`` (``.subckt st_att in out vss``, the attenuator
between the LNA's output and the output detector, and ``.subckt st_amp inm ino sm so az1 az2 t1
t4 t16 out vdd vss ib``, the interface from the two detectors to the SAR ADC, in kit devices only),
``tester.py`` (``test(data)``: codes in, gain, input P1dB and a verdict out; it runs in the
sandbox like a layout script) and ``layout.py`` (``tcl(params)`` and ``tcl_att(params)``, the
Magic Tcl that draws the cells ``st_amp`` and ``st_att``).

The chain (README.md): the LNA under test (Lab 0) on its board; the test-current generator
(Lab 1) on its gate; a power detector (Lab 2) on the generator's measurement node m and one
behind st_att on the LNA's output; st_amp; the 8-bit SAR ADC (Lab 3). Two stimuli:

- current injection (vtest on the generator, the input port terminated): the gain, by the 2007
  thesis' equation (19), from the readings of m and of the output;
- the receiver's test tone at the input port (the transceiver's loopback) at LEVELS, whose ratios
  the test program knows: the output's compression curve, a cubic fit of it, P1dB.

Benches (benches/): ``rf.spice.j2`` (the RF part: detector outputs at every stimulus, R1 at DC),
``interface.spice.j2`` (st_amp alone on those outputs, one window a reading), Lab 3's
``convert.spice.j2`` (the ADC on the interface's outputs, its logic as the XSPICE twin),
``e2e.spice.j2`` (one reading a corner from the RF source to the ADC's code in one deck: the
ADC's input it samples must agree with the composition's within half an LSB),
``reference.spice.j2`` (the reference answers: S21 by AC and the input P1dB by single tones, as
Lab 0 measures them, on the LNA as it sits on the chip), ``characterize.spice.j2`` (the stored
fits, made once per design at tt).
"""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

from anabist import AnabistError, LABS, corners as corners_mod, layout, pdk, spec
from anabist.faults import Fault, append_tcl, edit, scale_param
from anabist.lab import numeric, read_params
from anabist.sim import Deck, render
from anabist.spec import Measurement

BLOCK = "self_test"
TITLE = "Lab 4: the LNA's self-test (current injection, power detectors, SAR ADC, cubic fit)"
FILES = ("self_test.spice", "tester.py", "layout.py")
ATT_PINS = ("in", "out", "vss")
AMP_PINS = ("inm", "ino", "sm", "so", "az1", "az2", "t1", "t4", "t16", "out", "vdd", "vss", "ib")
# the subckts the benches instantiate, checked with every netlist rule by anabist.rules
INTERFACE = {"self_test.spice": {"st_att": ATT_PINS, "st_amp": AMP_PINS}}
# tester.py is Python the grader runs in the sandbox: the layout script's rules, and numpy
PYTHON_IMPORTS = {"tester.py": ("__future__", "math", "itertools", "functools", "dataclasses", "typing",
                                "collections", "numpy")}
HERE = Path(__file__).resolve().parent

# ---- the blocks of the earlier labs (their references)
LNA = LABS / "00_lna_cut" / "reference"
GEN = LABS / "01_current_generator" / "reference"
DET = LABS / "02_power_detector" / "reference"
ADC = LABS / "03_sar_adc" / "reference"

# ---- the stimulus and the test program
F0 = 2.1e9
A_NOM = 0.1335              # V, EMF of the LNA's 1 dB compression at tt (Lab 0: -13.5 dBm available)
LEVELS = [round(0.1 * k, 2) for k in range(1, 17)]   # the tone's programmed levels, x A_NOM (16)
VTEST = 0.3                 # V, the generator's input amplitude for the gain reading
GEN_IREF = 62.5e-6          # A, the generator's reference current (Lab 1's .param iref)
DET_IBIAS = 2e-6            # A, each detector's bias current (Lab 2's .param ibias)
AMP_IBIAS = 10e-6           # A, st_amp's bias current into ib
RF_TSTOP = 120e-9           # s, each stimulus' transient in the RF bench (settled: SETTLED)
RF_WINDOW = 20 / F0         # s, the averaging window (20 RF periods)
SETTLED = 0.005             # the last two windows of a reading may differ by this (0.5 %)
RF_OPTIONS = "trtol=1 reltol=1e-4"   # LTE-controlled steps: within 0.2 % of reltol=1e-6 (README)
# one reading of the test program: auto-zero rises, RF turns off, the detector decays (1.5 us:
# its 1 % settling is 0.5 us, the tail after it 70 ns), the first stage is released, then the
# second once the detector's output has recovered from the first switch's charge through its
# filter (R2 (C2 + CC1), 60 ns: 6.5 time constants), the ADC samples the zero, RF turns on,
# the ADC samples the reading one conversion (1 us) after the zero
T_RFOFF = 50e-9             # RF off this long after auto-zero rises (nodes held while it decays)
T_AZ2ON = 150e-9            # az2 rises this long after az1 (and the new gain and channel): A1 has
                            # dropped back to its rest by then, and z, floating, with it to vb2
T_AZ = 1.5e-6               # az1 released
T_AZ2 = 1.9e-6              # az2 released
T_ZERO = 2.1e-6             # conversion 0's sampling edge
T_SET = 300e-9              # RF on this long before conversion 1's sampling edge
T_READ = T_ZERO + 1e-6      # conversion 1's sampling edge
T_RF = T_READ - T_SET
T_WINDOW = 3.2e-6           # one reading in the interface bench
RAMP = 20e-9                # the detector's inner level steps over this ramp (then its R2 C2 filter)
GAINS = {"t16": 64.0, "t4": 16.0, "t1": 4.0}   # the interface's gain settings (nominal), largest first
RANGE_TOP = 0.9             # the test program reads with the largest gain whose output stays
                            # under this fraction of the ADC's full scale
# ---- the ADC
VREF = 1.5                  # V, the ADC's reference (the chip's reference buffer, every corner)
NBITS = 8
CONVERT_CHUNK = 24          # conversions per ngspice session (XSPICE logic)

ROWS_RF = ("st.gain_err", "st.p1db_err", "st.verdict", "st.ds21")
CHAIN_VIEW = {"short": "schematic", "full": "pex_c"}      # the earlier labs' blocks in the chain


def adc_lab():
    from anabist import lab
    return lab.find("03").module


# ---------------------------------------------------------------- the design and the blocks
def design_params(ctx) -> dict[str, float]:
    return read_params(ctx.design / "self_test.spice")


def board() -> dict[str, float]:
    b = read_params(LNA / "offchip.spice")
    return {k: b[k] for k in ("cc", "lg", "ls", "ld", "cd", "co", "iref")}


def netlists(ctx, p: dict, views: dict[str, Path]) -> dict[str, str]:
    """Numeric copies (parameters evaluated: the blocks' .param names collide) of every netlist
    the benches include, by role."""
    out = ctx.work / "netlists"
    out.mkdir(parents=True, exist_ok=True)
    nets = {}
    lna = out / "lna_cut.spice"
    src = LNA / "lna_cut.spice"
    if ctx.fault and ctx.fault.name in LNA_DEFECTS:       # a planted defect of the LNA under test
        src = out / "lna_cut_defect.spice"
        src.write_text((LNA / "lna_cut.spice").read_text())
        LNA_DEFECTS[ctx.fault.name](src)
    numeric(src, lna)
    nets["lna"] = str(lna.resolve())
    for role in ("gen", "det", "st"):
        nets[role] = str(views[role].resolve())
    nets["adc"] = str(numeric(ADC / "sar_adc.spice", out / "sar_adc.spice").resolve())
    return nets


# ---------------------------------------------------------------- the tester's data
def board_data() -> dict:
    b = read_params(LNA / "offchip.spice")
    return {"f0": F0, "rs": 50.0, "lg": b["lg"], "cc": b["cc"], "co": b["co"], "rl": 50.0}


def eq19_constants() -> dict:
    """|Zsrc| (the source branch seen from the gate) and |Hco| (out -> the 50 Ohm port)."""
    b = board_data()
    w = 2 * math.pi * b["f0"]
    zsrc = abs(b["rs"] + 1j * w * b["lg"] + 1 / (1j * w * b["cc"]))
    hco = abs(b["rl"] / (b["rl"] + 1 / (1j * w * b["co"])))
    return {"zsrc": zsrc, "hco": hco}


# ---------------------------------------------------------------- decks
def rf_deck(ctx, corner, nets: dict, views: dict, steps: list, name: str, seeds=(), s21: bool = False,
            probe: bool = False) -> Deck:
    text = ctx.bench("rf.spice.j2", corner=corner, views=views, options=RF_OPTIONS, b=board(),
                     iref_gen=GEN_IREF, ibias=DET_IBIAS, f0=F0, steps=steps, tstep="1n", tstop=RF_TSTOP,
                     window=RF_WINDOW, probe=probe, seeds=list(seeds), s21=s21, **nets)
    return Deck(name, text, source=ctx.src("self_test.spice"), expects=("r1", "off"),
                timeout=max(1800, 120 * len(steps) * max(1, len(seeds))))


def rf_steps(lna_faulty: bool = False) -> list:
    """(name, vtest, port EMF) of every stimulus: the current injection, then the levels."""
    return [("ci", VTEST, 0.0)] + [(f"k{i}", 0.0, round(r * A_NOM, 6)) for i, r in enumerate(LEVELS)]


def reference_deck(ctx, corner, nets: dict, views: dict, seeds=()) -> Deck:
    amps = [round(0.01 * 10 ** (k / 40), 6) for k in range(0, 61)]       # 0.01 .. 0.32 V, 0.5 dB steps
    text = ctx.bench("reference.spice.j2", corner=corner, views=views, options="", b=board(), iref_gen=GEN_IREF,
                     ibias=DET_IBIAS, f0=F0, amps=amps if not seeds else [], tstep=f"{1 / F0 / 40:.4g}",
                     tstart=f"{16 / F0:.6g}", tstop=f"{32 / F0:.6g}", nsettle=16, nmeas=16,
                     seeds=list(seeds), **nets)
    ctx.data.setdefault("ref_amps", amps)
    return Deck(f"reference_{corner.name}" if not seeds else "reference_mc", text,
                source=ctx.src("self_test.spice"), expects=("s21_db", "s21_bare"))


def characterize_deck(ctx, nets: dict, views: dict) -> Deck:
    am = [round(x, 6) for x in np.geomspace(0.004, 0.2, 15)]
    ao = [round(x, 6) for x in np.geomspace(0.08, 2.3, 15)]
    text = ctx.bench("characterize.spice.j2", corner=corners_mod.TYPICAL, views=views, options=RF_OPTIONS,
                     ibias=DET_IBIAS, f0=F0, amps=list(zip(am, ao)), tstep="1n", tstop=RF_TSTOP,
                     window=RF_WINDOW, det=nets["det"], st=nets["st"])
    return Deck("characterize", text, source=ctx.src("self_test.spice"), expects=("off", "point"))


BENCH_PINS = {p: p for p in AMP_PINS} | {"vss": "0"}


def test_order(reads: list) -> list[int]:
    """The order in which the test program makes a list of readings: the lowest gain first (the
    plan's order within one gain). A1's output rests higher at a higher gain, so the gain only
    ever rises from one reading to the next: a falling gain switch would pull the tap node n1
    below ground (its charge injection) and, through CC2, z."""
    rank = {g: i for i, g in enumerate(reversed(GAINS))}
    return sorted(range(len(reads)), key=lambda k: rank[reads[k][1]])


def interface_deck(ctx, corner, st: str, views: dict, reads: list, name: str, stress: bool = True) -> Deck:
    """st_amp on a list of readings: (channel 'm' or 'o', gain setting, V off, V on, other input),
    made in the test's order (test_order); reading k is echoed as read_k."""
    order = test_order(reads)
    pwl = interface_pwl([reads[k] for k in order], corner.vdd)
    n = len(reads)
    probes = stress_probes(Path(st), BENCH_PINS) if stress else []
    text = ctx.bench("interface.spice.j2", corner=corner, views=views, options="reltol=1e-4", st=st,
                     ibias=AMP_IBIAS, pwl=pwl, nread=n, window=T_WINDOW, t_az=T_AZ, t_az2=T_AZ2, t_zero=T_ZERO,
                     t_rf=T_RF,
                     t_rfoff=T_RFOFF, t_az2on=T_AZ2ON, det_filter=detector_filter(),
                     t_read=T_READ, ramp=RAMP, tstep="1n", tstop=n * T_WINDOW, stress=probes, labels=order)
    return Deck(name, text, source=ctx.src("self_test.spice"), expects=("read_0",), timeout=max(900, 30 * n))


def interface_pwl(reads: list, vdd: float) -> dict:
    """PWL points of the inputs (the detectors' inner levels, behind their R2 C2 filters) and
    the controls for a list of readings, one window each; a window starts with auto-zero high
    and the previous reading's RF still on (it turns off T_RFOFF later)."""
    pts = {k: [] for k in ("dm", "do", "sm", "so", "az1", "az2", "t1", "t4", "t16")}
    e = 1e-9
    prev = {"dm": None, "do": None}
    for k, (ch, g, voff, von, other) in enumerate(reads):
        t = k * T_WINDOW
        lvl = {"dm": (voff, von) if ch == "m" else (other, other),
               "do": (voff, von) if ch == "o" else (other, other)}
        for node, (a, b) in lvl.items():
            start = prev[node] if prev[node] is not None else a
            pts[node] += [(t, start), (t + T_RFOFF, start), (t + T_RFOFF + RAMP, a), (t + T_RF, a),
                          (t + T_RF + RAMP, b), (t + T_WINDOW - e, b)]
            prev[node] = b
        for node, on in (("sm", ch == "m"), ("so", ch == "o"), ("t1", g == "t1"), ("t4", g == "t4"),
                         ("t16", g == "t16")):
            pts[node] += [(t, vdd * on), (t + T_WINDOW - e, vdd * on)]
        pts["az1"] += [(t, vdd), (t + T_AZ, vdd), (t + T_AZ + e, 0.0), (t + T_WINDOW - e, 0.0)]
        pts["az2"] += [(t, vdd * (k == 0)), (t + T_AZ2ON - e, vdd * (k == 0)), (t + T_AZ2ON, vdd),
                       (t + T_AZ2, vdd), (t + T_AZ2 + e, 0.0), (t + T_WINDOW - e, 0.0)]
    return pts


def detector_filter() -> tuple[float, float]:
    """The detector's output filter (Lab 2's R2 and C2, nominal: res_high_po_0p35 of lr2 um
    with its heads, a MiM of wc2 um), the source impedance the interface sees."""
    p = read_params(DET / "detector.spice")
    return 0.88e3 + 1.02e3 * p["lr2"], 2e-15 * (p["wc2"] + 0.15) ** 2


def control_pwl(ch: str, g: str, vdd: float) -> dict:
    """The test controller's lines for one reading (the end-to-end deck): mux, gain, auto-zero."""
    e = 1e-9
    out = {node: [(0.0, vdd * on)] for node, on in (("sm", ch == "m"), ("so", ch == "o"), ("t1", g == "t1"),
                                                   ("t4", g == "t4"), ("t16", g == "t16"))}
    for node, tr in (("az1", T_AZ), ("az2", T_AZ2)):
        out[node] = [(0.0, vdd), (tr, vdd), (tr + e, 0.0)]
    return out


def adc_decks(ctx, corner, vins: list, tag: str) -> list[Deck]:
    """The SAR ADC (Lab 3's reference, its convert bench, the logic as its XSPICE twin) on a
    list of DC inputs, one conversion each; the reference at VREF (the same at every corner)."""
    m3 = adc_lab()
    adc_net = str(numeric(ADC / "sar_adc.spice", ctx.work / "netlists" / "sar_adc_adc.spice").resolve())
    out = []
    for i in range(0, len(vins), CONVERT_CHUNK):
        chunk = [float(v) for v in vins[i:i + CONVERT_CHUNK]]
        text = render(m3.HERE / "benches" / "convert.spice.j2", corner=corner, view="schematic", dut=adc_net,
                      vref=ctx.data.get("vref_bench", VREF), vcm=VREF / 2,
                      logic="xspice", cells=str(pdk.stdcell_spice()), logic_net=str(m3.LOGIC["xspice"]),
                      noise=None, tclk=m3.TCLK, t0=m3.T0, vin_pwl=m3.vin_pwl(chunk), vin_sine=None,
                      avdd_src=None, dvdd_pwl=None, tstep=m3.TSTEP_TRAIN, tstop=m3.T0 + 10 * len(chunk) * m3.TCLK,
                      nconv=len(chunk), residues=False, supply_current=False, trtol=None)
        out.append(Deck(f"adc_{tag}_{i // CONVERT_CHUNK}", text, source="labs/03_sar_adc/reference/sar_adc.spice",
                        expects=("code_0",), timeout=1800))
    return out


def adc_codes(results: list, n: int, vdd: float) -> list[int]:
    m3 = adc_lab()
    codes = []
    for r in results:
        if not r.ok:
            raise AnabistError(r.error)
        k = min(CONVERT_CHUNK, n - len(codes))
        c, _ = m3.decode(r.values, k, vdd / 2)
        codes += [int(x) for x in c]
    return codes


# ---------------------------------------------------------------- reading the benches
SETTLED_ABS = 10e-6          # V: a change below this is under a tenth of the finest code step


def rf_readings(r, steps: list, used=None) -> list[dict]:
    """Per Monte Carlo sample (one without seeds): R1, the detectors' RF-off levels, and each
    stimulus' settled levels; a reading the test uses (``used``: (stimulus, channel) pairs)
    that moved more than SETTLED (or SETTLED_ABS) between its last two windows is refused
    (the bench's transient is too short for it)."""
    used = set(used) if used is not None else {(n, ch) for n, _, _ in steps for ch in ("m", "o")}
    v = r.values
    n = len(v.get("off", []))
    out = []
    for s in range(n):
        off = np.atleast_1d(v["off"][s])
        d = {"r1": float(v["r1"][s]), "off": {"m": float(off[0]), "o": float(off[1])}, "steps": {},
             "seed": int(v["seed"][s]) if "seed" in v else None,
             "s21": float(v["s21_db"][s]) if "s21_db" in v else None}
        for name, _, _ in steps:
            x = np.atleast_1d(v[f"step_{name}"][s])
            if x.size != 4 or not np.all(np.isfinite(x)):
                raise AnabistError(f"{r.deck.source}: stimulus {name} did not finish (transient did not converge)")
            ma, mb, oa, ob = x
            for ch, a, b in (("m", ma, mb), ("o", oa, ob)):
                vd = b - d["off"][ch]
                if (name, ch) in used and abs(b - a) > max(SETTLED * abs(vd), SETTLED_ABS):
                    raise AnabistError(f"{r.deck.source}: the {ch} detector still moves "
                                       f"{abs(b - a) / abs(vd) * 100:.2f} % "
                                       f"at stimulus {name} after {RF_TSTOP * 1e9:g} ns")
            d["steps"][name] = {"m": float(mb), "o": float(ob)}
            if f"amp_{name}" in v:
                d.setdefault("amps", {})[name] = np.atleast_1d(v[f"amp_{name}"][s]).tolist()
        out.append(d)
    return out


PLAN = [("ci", "m"), ("ci", "o")] + [(f"k{i}", "o") for i in range(len(LEVELS))]   # the test's readings


def test_reads(d: dict, pedestal: float, gains: dict | None = None) -> list:
    """The readings of one test, each (channel, gain setting, V off, V on, the other input's
    level), the gain chosen as the test program does: the largest whose output stays under
    RANGE_TOP of full scale (predicted from the reading and the nominal gain, with margin)."""
    gains = gains or GAINS
    reads = []
    for step, ch in [(s, c) for s, c in PLAN if s in d["steps"]]:
        voff, von = d["off"][ch], d["steps"][step][ch]
        other = d["off"]["o" if ch == "m" else "m"]
        g = next((k for k, x in gains.items() if pedestal + x * (von - voff) < RANGE_TOP * VREF * 0.93), "t1")
        reads.append((ch, g, voff, von, other))
    return reads


def fit_channel(a: np.ndarray, v: np.ndarray) -> list:
    """The stored fit of a channel: P (dBm, with a = sqrt(100 P)) as a cubic of ln(Vdet)."""
    ok = v > 0
    p = 10 * np.log10(a[ok] ** 2 / 100 / 1e-3)
    return [float(x) for x in np.polyfit(np.log(v[ok]), p, 3)]


# ---------------------------------------------------------------- the tester
def tester_data(ctx, rd: dict, codes: list, reads: list, chars: dict) -> dict:
    """What the tester is given: the readings' codes (RF off and on), and what the test program
    knows (the ADC's nominal reference, the interface's gains and the stored fits made at tt,
    the board, the generator's ratio and R1 measured at DC, the tone's levels). A test without
    the sweep (a gain test) gives an empty sweep."""
    plan = ["ci_m", "ci_o"] + [f"k{i}" for i in range(len(LEVELS))]
    rs = {}
    for k, name in enumerate(plan[:len(reads)]):
        rs[name] = {"gain": reads[k][1], "zero": int(codes[2 * k]), "code": int(codes[2 * k + 1])}
    g = read_params(GEN / "generator.spice")
    return {"adc": {"vref": VREF, "bits": NBITS}, "gains": chars["gains"], "fits": chars["fits"],
            "board": board_data(), "generator": {"ratio": g["n1"] / g["n2"], "r1": rd["r1"]},
            "levels": LEVELS, "limits": {"s21_min": spec.load()["lna.s21"].limit},
            "readings": {"ci": {"m": rs["ci_m"], "o": rs["ci_o"]},
                         "sweep": [rs[f"k{i}"] for i in range(len(LEVELS)) if f"k{i}" in rs]}}


def run_tester(ctx, data: dict, tag: str) -> dict:
    out = layout.run_script(ctx.design / "tester.py", "test", data, ctx.work / "tester" / tag,
                            ctx.src("tester.py"), timeout=120, kind="json")
    if not isinstance(out, dict):
        raise AnabistError(f"{ctx.src('tester.py')}: test(data) returned {type(out).__name__}, not a dict")
    missing = [k for k in ("gain_db", "p1db_dbm", "verdict") if k not in out]
    if missing:
        raise AnabistError(f"{ctx.src('tester.py')}: test(data) returned no {', '.join(missing)}")
    return out


def reference_answers(r, amps: list) -> dict:
    """S21 (AC) and the input P1dB from the tones (Lab 0's method, labs/00_lna_cut/checker.py p1db)."""
    vo = np.array([np.atleast_1d(r.values[f"vout_{i}"][0])[1] for i in range(len(amps))])
    a = np.array(amps)
    pin = 10 * np.log10(a ** 2 / (8 * 50) / 1e-3)
    gain = 20 * np.log10(vo / a)
    drop = gain[0] - 1 - gain
    k = np.nonzero(drop >= 0)[0]
    p1 = math.nan
    if len(k) and k[0] > 0:
        i = k[0]
        p1 = float(pin[i - 1] + (pin[i] - pin[i - 1]) * (0 - drop[i - 1]) / (drop[i] - drop[i - 1]))
    return {"s21": r.get("s21_db"), "s21_bare": r.get("s21_bare"), "p1db": p1, "pin": pin, "gain": gain}


# ---------------------------------------------------------------- end to end
E2E = {"tt_1v80_27C": ("o", "k11"), "ss_1v62_125C": ("m", "ci"), "ff_1v98_m40C": ("o", "ci")}


def e2e_choice(corner) -> tuple[str, str]:
    """The reading a corner's end-to-end deck makes (channel, stimulus): the output at 1.2 A1dB,
    the generator's node and the output under current injection, one corner each."""
    return E2E.get(corner.name, ("o", "k11"))


E2E_LOGIC = {"short": "xspice", "full": "transistor"}   # the ADC's logic in the end-to-end deck


def e2e_deck(ctx, corner, nets: dict, views: dict, ch: str, step: str, g: str) -> Deck:
    m3 = adc_lab()
    logic = E2E_LOGIC[ctx.form]
    vt_amp, port_amp = next((vt, vs) for n, vt, vs in rf_steps() if n == step)
    period = 1 / F0
    t_rf = T_RF
    t_off = t_rf + math.ceil((T_READ + 2e-9 - t_rf) / period) * period
    vref = ctx.data.get("vref_bench", VREF)
    text = ctx.bench("e2e.spice.j2", corner=corner, views=views, options=RF_OPTIONS, b=board(),
                     iref_gen=GEN_IREF, ibias=DET_IBIAS, ibias_amp=AMP_IBIAS, vref=vref, vcm=VREF / 2,
                     port_amp=port_amp, vt_amp=vt_amp, f0=F0, t_rf=t_rf, t_off=t_off, t_az=T_AZ, t_az2=T_AZ2, t0=T_ZERO,
                     tclk=m3.TCLK, pwl=control_pwl(ch, g, corner.vdd), channel=ch, gain=g, stim=step,
                     cells=str(pdk.stdcell_spice()), logic=str(m3.LOGIC[logic]), logic_view=logic, tstep="1n",
                     tstop=T_ZERO + 10 * 2 * m3.TCLK, **nets)
    return Deck(f"e2e_{corner.name}", text, source=ctx.src("self_test.spice"), expects=("code_0", "code_1"),
                timeout=3600)


# ---------------------------------------------------------------- the ADC's transfer (Monte Carlo)
def adc_transfer(vins: list, codes: list) -> dict:
    """The ADC's transfer at tt, code = floor((v - offset) / lsb), placed by this test's own
    XSPICE conversions at tt: the lsb (within 2 % of VREF/256) that leaves the widest interval
    of offsets every conversion allows, and the middle of that interval. Used for the Monte
    Carlo readings only; ``mismatch`` counts the conversions it does not reproduce."""
    v, c = np.array(vins, float), np.array(codes, float)
    best = None
    for lsb in VREF / 2 ** NBITS * np.linspace(0.98, 1.02, 801):
        lo, hi = np.max(v - (c + 1) * lsb), np.min(v - c * lsb)      # offset in [lo, hi)
        if best is None or hi - lo > best[0]:
            best = (hi - lo, lsb, (lo + hi) / 2)
    _, lsb, off = best
    model = np.floor((v - off) / lsb)
    return {"lsb": float(lsb), "offset": float(off), "mismatch": int(np.sum(model != c)), "n": len(codes)}


def transfer_codes(tr: dict, vins: list) -> list[int]:
    x = np.floor((np.array(vins, float) - tr["offset"]) / tr["lsb"])
    return [int(k) for k in np.clip(x, 0, 2 ** NBITS - 1)]


# ---------------------------------------------------------------- measuring
PEDESTAL = 0.4          # V, the interface's output at a zero reading (nominal), for the gain choice
CAL_STEPS = {"t16": 0.010, "t4": 0.040, "t1": 0.150}     # V of detector output for the gain calibration
MC_CHUNK = 10


def measure(ctx) -> list[Measurement]:
    p = design_params(ctx)
    ctx.data.update(params=p, mc=True)
    ms: list[Measurement] = []
    st = numeric(ctx.design / "self_test.spice", ctx.work / "netlists_st.spice", p)
    # -- the self-test block's layout: draw, DRC, extract, LVS (both cells)
    cells = layout_cells(ctx, p)
    lay_ms, lay_why = layout_measurements(cells)
    ms += lay_ms
    ctx.data["layout"] = {k: (v if isinstance(v, str) else dict(width=v["signoff"].width, height=v["signoff"].height,
                                                                   drc=v["signoff"].drc_count, lvs=v["lvs"].summary))
                          for k, v in cells.items()}
    if not ctx.wants(*ROWS_RF, "st.e2e", "st.gain_mc", "st.vmax", "st.fwd"):
        return ms
    bench_fault = BENCH_FAULTS.get(ctx.fault.name) if ctx.fault else None
    if bench_fault:
        bench_fault(ctx)
    view = CHAIN_VIEW[ctx.form]
    paths, names, why_view = block_views(ctx, view)
    views = {"gen": names["gen"], "det": names["det"], "st": "schematic"}
    if view != "schematic":
        if lay_why:
            why_view = "; ".join(x for x in (why_view, f"self-test block: {lay_why}") if x)
        else:
            st = ctx.work / f"self_test_{view}.spice"
            st.write_text("".join(cells[c]["views"][view].read_text() for c, _ in LAYOUT_CELLS))
            views["st"] = view
    paths["st"] = st
    ctx.data["views"] = dict(views, why=why_view)
    nets = netlists(ctx, p, paths)
    steps = rf_steps()
    corners = list(ctx.corners)
    tt = corners_mod.TYPICAL.name
    want_mc = ctx.wants("st.gain_mc")
    want_sweep = ctx.wants("st.p1db_err")
    want_e2e = ctx.wants("st.e2e")
    # the whole test's readings (the stress rows watch every reading of the test in its order)
    steps_run = steps if (want_sweep or want_e2e or ctx.wants("st.vmax", "st.fwd")) else steps[:1]
    plan = PLAN if len(steps_run) > 1 else PLAN[:2]

    # ---------------- stage 1: the RF part, the reference answers, the stored fits, Monte Carlo
    decks = [rf_deck(ctx, c, nets, views, steps_run, f"rf_{c.name}") for c in corners]
    decks += [reference_deck(ctx, c, nets, views) for c in corners]
    decks.append(characterize_deck(ctx, nets, views))
    if want_mc:
        seeds = ctx.seeds
        for k in range(0, len(seeds), MC_CHUNK):
            decks.append(rf_deck(ctx, corners_mod.MC, nets, views, steps[:1], f"rf_mc_{k // MC_CHUNK}",
                                 seeds=seeds[k:k + MC_CHUNK], s21=True))
    ctx.say(f"stage 1: {len(decks)} decks (RF part at {', '.join(c.name for c in corners)}"
            f"{f', Monte Carlo {len(ctx.seeds)} seeds' if want_mc else ''}; reference answers; stored fits)")
    res = {r.deck.name: r for r in ctx.run(decks)}
    refs, rfs = {}, {}
    for c in corners:
        r = res[f"reference_{c.name}"]
        refs[c.name] = reference_answers(r, ctx.data["ref_amps"]) if r.ok else r.error
        r = res[f"rf_{c.name}"]
        try:
            rfs[c.name] = rf_readings(r, steps_run, plan)[0] if r.ok else r.error
        except AnabistError as e:
            rfs[c.name] = str(e)
    ch = res["characterize"]
    if not ch.ok:
        raise AnabistError(ch.error)
    off = np.atleast_1d(ch.values["off"][0])
    pts = np.array([np.atleast_1d(x) for x in ch.values["point"]])
    zero = (0.0, 0.0) if ctx.data.get("fit_unzeroed") else off     # a planted fault: the fit on raw outputs
    fits = {"m": fit_channel(pts[:, 0], pts[:, 3] - zero[0]), "o": fit_channel(pts[:, 1], pts[:, 5] - zero[1])}
    mc = []
    mc_why = ""
    if want_mc:
        for k in range(0, len(ctx.seeds), MC_CHUNK):
            r = res[f"rf_mc_{k // MC_CHUNK}"]
            if not r.ok:
                mc_why = r.error
                break
            try:
                mc += rf_readings(r, steps[:1], PLAN[:2])
            except AnabistError as e:
                mc_why = str(e)
                break
        if not mc_why and len(mc) != len(ctx.seeds):
            mc_why = f"{len(ctx.seeds) - len(mc)} of {len(ctx.seeds)} Monte Carlo samples failed"
    ctx.data.update(refs=refs, rf=rfs, char_points=pts, char_off=off, fits=fits, mc_rf=mc)

    # ---------------- stage 2: the interface on every reading (its gains at tt); end to end
    pedestal = PEDESTAL
    decks, reads = [], {}
    for c in corners:
        if isinstance(rfs[c.name], str):
            continue
        reads[c.name] = test_reads(rfs[c.name], pedestal)[:len(plan)]
        extra = []
        if c.name == tt:
            d = rfs[c.name]
            extra = [("o", g, d["off"]["o"], d["off"]["o"] + dv, d["off"]["m"]) for g, dv in CAL_STEPS.items()]
        decks.append(interface_deck(ctx, c, nets["st"], views, reads[c.name] + extra, f"interface_{c.name}"))
        if want_e2e:
            ch_, step = e2e_choice(c)
            k = PLAN.index((step, ch_))
            decks.append(e2e_deck(ctx, c, nets, views, ch_, step, reads[c.name][k][1]))
    mc_reads = []
    if mc:
        mc_reads = [x for d in mc for x in test_reads(d, pedestal)[:2]]
        decks.append(interface_deck(ctx, corners_mod.TYPICAL, nets["st"], views, mc_reads, "interface_mc"))
    ctx.say(f"stage 2: {len(decks)} decks (the interface on every reading"
            f"{'; end to end, one reading a corner, at transistor level' if want_e2e else ''})")
    res2 = {r.deck.name: r for r in ctx.run(decks)}
    vouts = {}
    for name in [c.name for c in corners] + (["mc"] if mc else []):
        r = res2.get(f"interface_{name}")
        if r is None:
            continue
        if not r.ok:
            vouts[name] = r.error
            continue
        nread = sum(1 for key in r.values if key.startswith("read_"))
        vouts[name] = [np.atleast_1d(r.values[f"read_{k}"][0]).tolist() for k in range(nread)]
    if not isinstance(vouts.get(tt), list):
        raise AnabistError(f"the interface could not be characterised at tt: {vouts.get(tt, rfs.get(tt))}")
    n = len(reads[tt])
    cal = vouts[tt][n:]
    gains = {g: (cal[i][1] - cal[i][0]) / dv for i, (g, dv) in enumerate(CAL_STEPS.items())}
    chars = {"fits": fits, "gains": gains}
    ctx.data.update(chars=chars, vouts=vouts, reads=reads)

    # ---------------- stage 3: the ADC on the interface's outputs (XSPICE logic)
    decks = []
    for c in corners:
        if isinstance(vouts.get(c.name), list):
            vins = [x for z, s_ in vouts[c.name][:len(reads[c.name])] for x in (z, s_)]
            decks += adc_decks(ctx, c, vins, c.name)
    ctx.say(f"stage 3: {len(decks)} decks (the SAR ADC on every reading, its logic as the XSPICE twin)")
    res3 = ctx.run(decks)
    codes = {}
    for c in corners:
        rs3 = [r for r in res3 if r.deck.name.startswith(f"adc_{c.name}_")]
        if rs3:
            try:
                codes[c.name] = adc_codes(rs3, 2 * len(reads[c.name]), c.vdd)
            except AnabistError as e:
                codes[c.name] = str(e)
    ctx.data["codes"] = codes

    # ---------------- stage 4: the tester (the student's Python, in the sandbox)
    est = {}
    for c in corners:
        if not isinstance(codes.get(c.name), list):
            continue
        data = tester_data(ctx, rfs[c.name], codes[c.name], reads[c.name], chars)
        ctx.data.setdefault("tester_data", {})[c.name] = data
        try:
            est[c.name] = run_tester(ctx, data, c.name)
        except AnabistError as e:
            est[c.name] = str(e)
    ctx.data["est"] = est

    # ---------------- rows
    for c in corners:
        why = next((x for x in (refs[c.name], rfs[c.name], vouts.get(c.name), codes.get(c.name), est.get(c.name))
                    if isinstance(x, str)), None)
        if why or c.name not in est:
            ms += [Measurement(rid, None, c.name, "schematic", why or "not simulated") for rid in ROWS_RF]
            continue
        e, rf = est[c.name], refs[c.name]
        ms.append(Measurement("st.gain_err", abs(e["gain_db"] - rf["s21"]), c.name, "schematic",
                              f"estimate {e['gain_db']:.2f} dB, S21 {rf['s21']:.2f} dB (AC)"))
        if want_sweep:
            ms.append(Measurement("st.p1db_err", abs(e["p1db_dbm"] - rf["p1db"]), c.name, "schematic",
                                  f"estimate {e['p1db_dbm']:.2f} dBm, transient {rf['p1db']:.2f} dBm"))
        ms.append(Measurement("st.verdict", 1.0 if e["verdict"] == "pass" else 0.0, c.name, "schematic",
                              f"tester says {e['verdict']} (gain {e['gain_db']:.2f} dB)"))
        ms.append(Measurement("st.ds21", abs(rf["s21"] - rf["s21_bare"]), c.name, "schematic",
                              f"S21 {rf['s21_bare']:.2f} dB alone, {rf['s21']:.2f} dB with the self-test's blocks"))
    if want_e2e:
        ms += e2e_measurements(ctx, corners, res2, reads, vouts, codes)
    if want_mc:
        ms.append(mc_measurement(ctx, mc, mc_why, mc_reads, vouts.get("mc"), reads, vouts, codes, chars))
    ms += stress_measurements(ctx, corners, res2)
    ctx.data["measurements"] = ms
    return ms


def e2e_measurements(ctx, corners, res2, reads, vouts, codes) -> list[Measurement]:
    m3 = adc_lab()
    out = []
    for c in corners:
        r = res2.get(f"e2e_{c.name}")
        if r is None or not isinstance(codes.get(c.name), list):
            why = r.error if r is not None and not r.ok else "the composition was not simulated"
            out.append(Measurement("st.e2e", None, c.name, "transistor", why))
            continue
        if not r.ok:
            out.append(Measurement("st.e2e", None, c.name, "transistor", r.error))
            continue
        ch_, step = e2e_choice(c)
        k = PLAN.index((step, ch_))
        try:
            e2e_codes, _ = m3.decode(r.values, 2, c.vdd / 2)
        except AnabistError as e:
            out.append(Measurement("st.e2e", None, c.name, "transistor", f"{r.deck.source}: {e}"))
            continue
        comp = codes[c.name][2 * k:2 * k + 2]
        an = [np.atleast_1d(r.values[f"analog_{j}"][0]) for j in range(2)]
        vin_comp = vouts[c.name][k]
        lsb = ctx.data.get("vref_bench", VREF) / 2 ** NBITS
        dv = max(abs(float(a[0]) - float(b)) for a, b in zip(an, vin_comp)) / lsb
        ctx.data.setdefault("e2e", {})[c.name] = dict(codes=list(map(int, e2e_codes)), comp=comp, analog=an,
                                                      vin_comp=vin_comp, reading=(ch_, step, reads[c.name][k][1]),
                                                      lsb=dv)
        out.append(Measurement("st.e2e", dv, c.name, "transistor",
                               f"{ch_} at {step}, gain {reads[c.name][k][1]}: ADC input {an[0][0]:.4f} / "
                               f"{an[1][0]:.4f} V end to end, {vin_comp[0]:.4f} / {vin_comp[1]:.4f} V composed; "
                               f"codes {list(map(int, e2e_codes))} and {comp}"))
    return out


def stress_measurements(ctx, corners, res2) -> list[Measurement]:
    out = []
    for c in corners:
        r = res2.get(f"interface_{c.name}")
        if r is None:
            continue
        if not r.ok:
            out += [Measurement(rid, None, c.name, "schematic", r.error) for rid in ("st.vmax", "st.fwd")]
            continue
        sv = stress_values(r)
        if not sv:
            out += [Measurement(rid, None, c.name, "schematic", "no transistor found in st_amp")
                    for rid in ("st.vmax", "st.fwd")]
            continue
        dv = max(sv, key=lambda k: sv[k][0])
        df = max(sv, key=lambda k: sv[k][1])
        ctx.data.setdefault("stress", {})[c.name] = sv
        out.append(Measurement("st.vmax", sv[dv][0], c.name, "schematic", f"{dv}, over every reading of the test"))
        out.append(Measurement("st.fwd", sv[df][1], c.name, "schematic", f"{df}"))
    return out


def mc_measurement(ctx, mc, mc_why, mc_reads, vmc, reads, vouts, codes, chars) -> Measurement:
    where = f"mc({len(ctx.seeds)})"
    tt = corners_mod.TYPICAL.name
    if mc_why:
        return Measurement("st.gain_mc", None, where, "schematic", mc_why)
    if not isinstance(vmc, list) or not isinstance(codes.get(tt), list):
        why = vmc if isinstance(vmc, str) else "the typical corner's readings failed"
        return Measurement("st.gain_mc", None, where, "schematic", why)
    vins_tt = [x for z, s_ in vouts[tt][:len(reads[tt])] for x in (z, s_)]
    tr = adc_transfer(vins_tt, codes[tt])
    vins = [x for z, s_ in vmc for x in (z, s_)]
    mcodes = transfer_codes(tr, vins)
    errs = []
    for i, d in enumerate(mc):
        data = tester_data(ctx, d, mcodes[4 * i:4 * i + 4], mc_reads[2 * i:2 * i + 2], chars)
        try:
            e = run_tester(ctx, data, f"mc_{d['seed']}")
        except AnabistError as err:
            return Measurement("st.gain_mc", None, where, "schematic", f"seed {d['seed']}: {err}")
        errs.append((abs(e["gain_db"] - d["s21"]), d["seed"], e["gain_db"], d["s21"]))
    ctx.data["mc"] = dict(errs=errs, transfer=tr)
    w = max(errs)
    return Measurement("st.gain_mc", w[0], where, "schematic",
                       f"seed {w[1]}: estimate {w[2]:.2f} dB, S21 {w[3]:.2f} dB; the ADC's transfer from this "
                       f"test's conversions at tt (reproduces {tr['n'] - tr['mismatch']} of {tr['n']})")


# ---------------------------------------------------------------- planted faults
def _narrow_m1(path: Path) -> None:
    # M1 at a sixth of its width (8 of 48 fingers): S21 8-12.6 dB at the short-form corners
    # (Lab 0's m1_narrow, a quarter, leaves 15.2 dB at ff, within the 15 dB limit there)
    scale_param(path, "nf1", 1 / 6)


def _gate_leak(path: Path) -> None:
    """A defect capacitance from the gate to ground (the 2007 thesis' Cleak, Fig. 50)."""
    edit(path, ".ends lna_cut", f"XLEAK g vss sky130_fd_pr__cap_mim_m3_1 W={LEAK_SIDE:g} L={LEAK_SIDE:g} m=1\n"
                                ".ends lna_cut")


def _fit_unzeroed(ctx) -> None:
    ctx.data["fit_unzeroed"] = True


def _vref_halved(ctx) -> None:
    ctx.data["vref_bench"] = VREF / 2


def _drop_tcl_line(note: str):
    def apply(body: str) -> str:
        lines = body.splitlines()
        keep = [ln for ln in lines if not ln.rstrip().endswith(f";# {note}")]
        if len(keep) == len(lines):
            raise AnabistError(f"fault cannot find '{note}' in the layout Tcl: the fault is out of date")
        return "\n".join(keep) + "\n"
    return apply


def _m2_near_track(body: str) -> str:
    """A metal2 sliver 0.10 um above o1's track (met2.2 asks 0.14 um)."""
    m = re.search(r"^pb metal2 (\S+) (\S+) (\S+) (\S+) ;# o1: track$", body, re.M)
    if not m:
        raise AnabistError("fault cannot find o1's track in the layout Tcl: the fault is out of date")
    x1, _, _, y2 = (float(v) for v in m.groups())
    return append_tcl(f"pb metal2 {x1 + 5:.3f} {y2 + 0.10:.3f} {x1 + 8:.3f} {y2 + 0.30:.3f}")(body)


LEAK_SIDE = 25.0            # um: the leak MiM (about 1.3 pF at the gate)
LNA_DEFECTS = {"lna_m1_narrow": _narrow_m1, "lna_gate_leak": _gate_leak}
BENCH_FAULTS = {"adc_vref_halved": _vref_halved, "fit_not_zeroed": _fit_unzeroed}
FAULTS = [
    Fault("lna_m1_narrow", "the LNA under test with its input device at a sixth of its width: the tester "
          "must report its gain below 15 dB", "st.verdict"),
    Fault("lna_gate_leak", "the LNA under test with a defect capacitance (a 25 x 25 um MiM, about 1.3 pF) from "
          "its gate to ground, a matching defect: S21 falls below 15 dB, the estimate must follow it",
          "st.verdict"),
    Fault("fit_not_zeroed", "the detectors' stored fits made on their outputs without the RF-off level "
          "subtracted (the readings the tester maps through them are zeroed)", "st.gain_err"),
    Fault("adc_vref_halved", "the ADC's reference at half its value (its common mode unchanged), the tester "
          "not told", "st.p1db_err"),
    Fault("amp_o1_open", "layout: the via from A1's output stage (XA15's drain column) to the o1 track left out",
          "st.lvs", tcl=_drop_tcl_line("o1: XA15 d on its track")),
    Fault("amp_m2_spacing", "layout: a metal2 sliver 0.10 um from the o1 track (met2.2 asks 0.14 um)", "st.drc",
          tcl=_m2_near_track),
]


# ---------------------------------------------------------------- layout
LAYOUT_CELLS = (("st_amp", "tcl"), ("st_att", "tcl_att"))     # cell (= subckt), layout.py function
LAYOUT_ROWS = ("st.area", "st.drc", "st.lvs")


def layout_cells(ctx, p: dict) -> dict:
    """Draw each cell with its function of layout.py (sandboxed), DRC, extract, LVS against its
    subckt; the C- and RC-extracted netlists wrapped with the schematic's pins. Returns per
    cell the sign-off, the LVS result and the views, or the one line why not."""
    sch = numeric(ctx.design / "self_test.spice", ctx.work / "self_test_lvs.spice", p)
    out = {}
    for cell, func in LAYOUT_CELLS:
        lay = ctx.work / f"layout_{cell}"
        who = ctx.src("layout.py")
        try:
            body = layout.run_script(ctx.design / "layout.py", func, p, ctx.work / f"layout_script_{cell}",
                                     f"{who} ({func})")
            if ctx.fault and ctx.fault.tcl and cell == "st_amp":
                body = ctx.fault.tcl(body)
            layout.build(body, cell, lay, who=who)
            s = layout.signoff(cell, lay, who=who)
            lvs = layout.lvs(s.lvs_netlist, cell, sch, cell, lay)
            pins = layout.subckt_pins(sch.read_text(), cell)
            views = {v: layout.wrap(net, cell, pins, lay / f"{cell}_{v}.spice", name=cell)
                     for v, net in (("pex_c", s.pex_c), ("pex_rc", s.pex_rc))}
            ctx.say(f"layout {cell}: {s.width:.2f} x {s.height:.2f} um, DRC {s.drc_count}, LVS {lvs.summary}")
            out[cell] = dict(signoff=s, lvs=lvs, views=views)
        except AnabistError as e:
            out[cell] = str(e)
    return out


def layout_measurements(cells: dict) -> tuple[list[Measurement], str]:
    """The layout rows (both cells summed) and why the extracted views cannot be used ("" if
    they can)."""
    bad = [v for v in cells.values() if isinstance(v, str)]
    if bad:
        return [Measurement(rid, None, "layout", "layout", bad[0]) for rid in LAYOUT_ROWS], bad[0]
    area = sum(c["signoff"].area_mm2 for c in cells.values())
    drc = sum(c["signoff"].drc_count for c in cells.values())
    lvs_bad = {k: c["lvs"] for k, c in cells.items() if not c["lvs"].clean}
    dims = "; ".join(f"{k} {c['signoff'].width:.1f} x {c['signoff'].height:.1f} um" for k, c in cells.items())
    why_drc = "; ".join(w for c in cells.values() for w in c["signoff"].drc_why[:2])
    ms = [Measurement("st.area", area, "layout", "layout", dims),
          Measurement("st.drc", float(drc), "layout", "layout", why_drc if drc else "drc(full)"),
          Measurement("st.lvs", float(sum(max(1, len(l.details)) for l in lvs_bad.values())), "layout", "layout",
                      "; ".join(f"{k}: {l.summary}" for k, l in lvs_bad.items()) or "match uniquely")]
    why = ""
    if lvs_bad:
        k, l = next(iter(lvs_bad.items()))
        why = f"not simulated: the layout of {k} does not match the schematic (LVS: {l.summary})"
    elif drc:
        why = f"not simulated: the layout has {drc} DRC errors ({why_drc}); sign-off needs both"
    return ms, why


# ---------------------------------------------------------------- stress (st_amp's devices)
VMAX = 1.98                 # V: the largest terminal difference a 1.8 V device may see
VFWD = 0.3                  # V: the most a junction may be forward biased


def stress_probes(st_net: Path, bench_pins: dict) -> list[tuple]:
    """(device, kind, d, g, s, b) of st_amp's transistors with the interface bench's node names:
    a pin by the bench's net, an internal node as xamp.<node>."""
    from anabist.rules import logical_lines, tokens
    text = st_net.read_text()
    m = re.search(r"^\.subckt\s+st_amp\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        return []
    pins = [t for t in m.group(1).split() if "=" not in t]
    out = []
    for ln in logical_lines(m.group(2)):
        w = tokens(ln.text)
        if not w[0].lower().startswith("x") or len(w) < 6 or not re.search(r"[np]fet_01v8$", w[5]):
            continue
        def expr(n: str) -> str:
            node = bench_pins[n] if n in pins else f"xamp.{n}"
            return "0" if node == "0" else f"v({node})"
        out.append((w[0], "p" if "pfet" in w[5] else "n", *(expr(n) for n in w[1:5])))
    return out


def stress_values(r) -> dict:
    """Per device (largest terminal difference, largest junction forward bias), V."""
    out = {}
    for key, v in r.values.items():
        if key.startswith("stress_"):
            x = np.atleast_1d(v[0])
            out[key[7:]] = (float(np.max(x[:4])), float(np.max(x[4:6])))
    return out


# ---------------------------------------------------------------- the earlier labs' extracted views
def block_views(ctx, view: str) -> tuple[dict, dict, str]:
    """The generator's and the detector's views for the chain: their reference layouts drawn
    by their own layout scripts, extracted, checked (DRC 0, LVS match) and wrapped with their
    schematics' pins. Returns (paths, names, why-not); on any failure the schematic is used
    and ``why`` says so."""
    from anabist import lab as labs
    paths = {"gen": numeric(GEN / "generator.spice", ctx.work / "gen.spice"),
             "det": numeric(DET / "detector.spice", ctx.work / "det.spice")}
    names = {"gen": "schematic (Lab 1)", "det": "schematic (Lab 2)"}
    if view == "schematic":
        return paths, names, ""
    why = []
    for role, folder, cell, lab_name in (("gen", GEN, "current_generator", "01"), ("det", DET, "power_detector", "02")):
        mod = labs.find(lab_name).module
        net = folder / mod.FILES[0]
        p = read_params(net)
        lay = ctx.work / f"block_{cell}"
        try:
            body = layout.run_script(folder / "layout.py", "tcl", p, ctx.work / f"block_script_{cell}",
                                     f"labs/{labs.find(lab_name).name}/reference/layout.py")
            layout.build(body, cell, lay)
            s = layout.signoff(cell, lay)
            sch = numeric(net, lay / f"{cell}_schematic.spice", p)
            lvs = layout.lvs(s.lvs_netlist, cell, sch, cell, lay)
            if s.drc_count or not lvs.clean:
                raise AnabistError(f"{cell}: DRC {s.drc_count}, LVS {lvs.summary}")
            pins = layout.subckt_pins(sch.read_text(), cell)
            src = s.pex_c if view == "pex_c" else s.pex_rc
            paths[role] = layout.wrap(src, cell, pins, lay / f"{cell}_{view}.spice", name=cell)
            names[role] = f"{view} (Lab {lab_name[1]})"
        except AnabistError as e:
            why.append(f"{cell}: {e}")
    return paths, names, "; ".join(why)


# ---------------------------------------------------------------- datasheet
def plots(ctx, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    refs, est = ctx.data.get("refs", {}), ctx.data.get("est", {})
    done = [c for c in est if isinstance(est[c], dict) and isinstance(refs.get(c), dict) and "curve" in est[c]]
    if not done:
        return []
    fig, ax = plt.subplots(1, 2, figsize=(13, 4.8))
    for c in done:
        r, e = refs[c], est[c]
        line, = ax[0].plot(r["pin"], r["gain"] + 20 * math.log10(2), "-", lw=1.0,
                           label=f"{c}: single tones (reference)")
        cv = np.array(e["curve"])
        pt = np.array(e["points"])
        ax[0].plot(cv[:, 0], cv[:, 1], "--", color=line.get_color(), lw=1.0, label=f"{c}: the tester's cubic")
        ax[0].plot(pt[:, 0], pt[:, 1], "o", color=line.get_color(), ms=3)
        ax[0].axvline(r["p1db"], color=line.get_color(), lw=0.5, ls=":")
        ax[0].axvline(e["p1db_dbm"], color=line.get_color(), lw=0.5, ls="-.")
        # the error of the fitted gain against the reference, along the reference's input axis
        g_fit = np.interp(r["pin"], cv[:, 0], cv[:, 1], left=np.nan, right=np.nan)
        ax[1].plot(r["pin"], g_fit - (r["gain"] + 20 * math.log10(2)), "-", color=line.get_color(), label=c)
    ax[0].set(xlabel="available input power, dBm", ylabel="gain, dB (S21 at large signal)")
    ax[0].set_title("LNA compression: single tones (solid); the tester's cubic from ADC codes (dashed,\n"
                    "its points); P1dB: single tones (dotted), the tester's (dash-dot)", fontsize=9)
    ax[0].set_xlim(-35, -5)
    ax[1].axhline(0, color="k", lw=0.5)
    ax[1].set(xlabel="available input power, dBm", ylabel="dB")
    ax[1].set_title("the tester's fitted gain minus the single tones' gain", fontsize=9)
    ax[1].set_xlim(-35, -5)
    for a in ax:
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6)
    fig.tight_layout()
    out = [outdir / "compression_fit.png"]
    fig.savefig(out[0], dpi=90)
    plt.close(fig)
    keep = HERE / "plots"
    keep.mkdir(exist_ok=True)
    for p_ in out:
        (keep / p_.name).write_bytes(p_.read_bytes())
    ctx.data["committed_plots"] = [p_.name for p_ in out]
    return out


GOALS = {"st.gain_err": 0.3, "st.gain_mc": 0.3, "st.p1db_err": 0.5}


def notes(ctx) -> str:
    d = ctx.data
    refs, est = d.get("refs", {}), d.get("est", {})
    if not est:
        return ""
    lines = ["## The estimates against the reference answers (per corner)", "",
             "| corner | R1 (DC) Ohm | S21 alone dB | S21 on the chip dB | estimate dB | error dB | P1dB (tones) dBm | "
             "estimate dBm | error dB | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c, e in est.items():
        r, rf = refs.get(c), d.get("rf", {}).get(c)
        if not isinstance(e, dict) or not isinstance(r, dict):
            lines.append(f"| {c} | - | - | - | - | - | - | - | - | {e if isinstance(e, str) else r} |")
            continue
        lines.append(f"| {c} | {rf['r1']:.1f} | {r['s21_bare']:.2f} | {r['s21']:.2f} | {e['gain_db']:.2f} | "
                     f"{e['gain_db'] - r['s21']:+.2f} | {r['p1db']:.2f} | {e['p1db_dbm']:.2f} | "
                     f"{e['p1db_dbm'] - r['p1db']:+.2f} | {e['verdict']} |")
    mc = d.get("mc")
    if mc:
        errs = np.array([x[0] for x in mc["errs"]])
        lines += ["", f"Monte Carlo (tt_mm, {len(errs)} seeds, the gain reading): |error| worst {errs.max():.3f} dB, "
                      f"mean {errs.mean():.3f} dB; the ADC as floor((v - {mc['transfer']['offset'] * 1e3:.2f} mV) / "
                      f"{mc['transfer']['lsb'] * 1e3:.4f} mV), which reproduces "
                      f"{mc['transfer']['n'] - mc['transfer']['mismatch']} of the {mc['transfer']['n']} XSPICE "
                      "conversions of the test at tt."]
    e2e = d.get("e2e", {})
    if e2e:
        lines += ["", "## End to end against the composition", "",
                  "| corner | reading | end-to-end codes (zero, reading) | composed codes | ADC input end to end V | "
                  "composed V | largest difference LSB |", "|---|---|---|---|---|---|---|"]
        for c, x in e2e.items():
            ch, step, g = x["reading"]
            lines.append(f"| {c} | {ch} at {step}, gain {g} | {x['codes']} | {x['comp']} | "
                         f"{x['analog'][0][0]:.4f}, {x['analog'][1][0]:.4f} | {x['vin_comp'][0]:.4f}, "
                         f"{x['vin_comp'][1]:.4f} | {x['lsb']:.2f} |")
    ch = d.get("chars")
    if ch:
        g = ch["gains"]
        lines += ["", "## What the tester is given (made once, at tt)", "",
                  f"- the interface's gains: {g['t1']:.3f} (t1), {g['t4']:.3f} (t4), {g['t16']:.3f} (t16) V/V;",
                  "- the stored fits, P (dBm) = c3 x^3 + c2 x^2 + c1 x + c0, x = ln(Vdet / 1 V), "
                  "amplitude = sqrt(100 P):"]
        for k, c_ in ch["fits"].items():
            lines.append(f"  - channel {k}: " + ", ".join(f"{v:.6g}" for v in c_))
    views = d.get("views")
    if views:
        lines += ["", f"The chain's views: generator {views['gen']}, detector {views['det']}, self-test block "
                      f"{views['st']}" + (f" ({views['why']})" if views.get("why") else "") + "."]
    st = d.get("stress")
    if st:
        lines += ["", "Stress (st_amp, every reading of the test): " + "; ".join(
            f"{c}: {max(v.values(), key=lambda t: t[0])[0]:.3f} V, "
            f"forward {max(v.values(), key=lambda t: t[1])[1]:+.3f} V"
            for c, v in st.items()) + "."]
    lay = d.get("layout")
    if lay:
        lines += ["", "Layout: " + "; ".join(f"{k} {v['width']:.1f} x {v['height']:.1f} um, DRC {v['drc']}, "
                                             f"LVS {v['lvs']}"
                                             if isinstance(v, dict) else f"{k}: {v}" for k, v in lay.items()) + "."]
    ms = d.get("measurements", [])
    if ms:
        lines += ["", "## Goals of the issue (worst case)", "", "| row | goal | worst | met |", "|---|---|---|---|"]
        for rid, goal in GOALS.items():
            vals = [m.value for m in ms if m.row == rid and m.valid]
            if vals:
                lines.append(f"| {rid} | <= {goal:g} dB | {max(vals):.3f} | {'yes' if max(vals) <= goal else 'no'} |")
    if d.get("committed_plots"):
        lines += ["", "## Figures", ""] + [f"![{n}](plots/{n})" for n in d["committed_plots"]]
    return "\n".join(lines) + "\n"
