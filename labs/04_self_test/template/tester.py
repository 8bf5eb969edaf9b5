"""The self-test's tester (Lab 4, template): ADC codes in; the LNA's gain, input P1dB and a
verdict out. The grader calls ``test(data)`` in the sandbox (numpy and math only, no files).

``data`` (labs/04_self_test/README.md has every field):

- ``adc``: ``vref`` (V) and ``bits`` of the SAR ADC as the tester knows them (nominal);
- ``gains``: the interface's gain (V at the ADC per V of detector output) for each setting,
  characterised once at tt;
- ``fits``: per channel (``m``: the generator's measurement node; ``o``: the LNA's output),
  the stored cubic P = c3 x^3 + c2 x^2 + c1 x + c0 (dBm, x = ln Vdet) that maps a zeroed
  detector reading to the amplitude sqrt(100 P) at that channel's input, made once at tt;
- ``board``: f0, rs, lg, cc (the input's source branch), co, rl (the output's port);
- ``generator``: ``ratio`` (C1/C2, im/itest by design) and ``r1`` (measured at DC, Ohm);
- ``levels``: the test tone's programmed levels, relative;
- ``limits``: ``s21_min`` (dB), the LNA's gain limit;
- ``readings``: every reading as {"gain": setting, "zero": code with RF off, "code": code with
  RF on}: ``ci`` {"m", "o"} under current injection, ``sweep`` [the output at each level]; the
  sweep is empty in a gain test (then P1dB is NaN).

It returns {"gain_db", "p1db_dbm", "verdict": "pass" or "fail"} and, for the datasheet, the
fitted curve and the measured points (input dBm, gain dB).
"""

import math

import numpy as np


def vdet(reading: dict, data: dict) -> float:
    """A reading's zeroed detector voltage: the code difference (RF on minus RF off, both after
    the interface's auto-zero) in volts at the ADC, divided by the interface's gain; NaN for a
    reading at the ADC's full scale or a zero at its bottom (either may be clipped)."""
    top = 2 ** data["adc"]["bits"] - 1
    if reading["code"] >= top or reading["zero"] >= top or reading["zero"] <= 0:
        return math.nan
    lsb = data["adc"]["vref"] / 2 ** data["adc"]["bits"]
    return (reading["code"] - reading["zero"]) * lsb / data["gains"][reading["gain"]]


def amplitude(v: float, fit: list) -> float:
    """The stored fit: amplitude (V) at the channel's input from a zeroed reading (V)."""
    if not v > 0:
        return math.nan
    p_dbm = float(np.polyval(fit, math.log(v)))
    return math.sqrt(100 * 1e-3 * 10 ** (p_dbm / 10))


def gain_eq19(data: dict) -> float:
    """S21 (linear) by current injection, the 2007 thesis' equation (19): itest from v(m) =
    im R1 and im = ratio itest; the output at the 50 Ohm port from the output channel; the
    source branch Zsrc = Rs + j w Lg + 1/(j w Cc) turns itest into the EMF that drives the LNA."""
    b, g = data["board"], data["generator"]
    w = 2 * math.pi * b["f0"]
    zsrc = abs(b["rs"] + 1j * w * b["lg"] + 1 / (1j * w * b["cc"]))
    hco = abs(b["rl"] / (b["rl"] + 1 / (1j * w * b["co"])))
    ci = data["readings"]["ci"]
    vm = amplitude(vdet(ci["m"], data), data["fits"]["m"])
    vout = amplitude(vdet(ci["o"], data), data["fits"]["o"])
    itest = vm / (g["ratio"] * g["r1"])
    if not (itest > 0 and vout > 0):          # a reading lost (clipped, or outside the fit)
        return math.nan
    return 2 * hco * vout / (itest * zsrc)


def compression_fit(levels: np.ndarray, vout: np.ndarray, steps: np.ndarray) -> np.ndarray:
    """YOUR FIT: a third-order polynomial of the LNA's input-output curve, from the programmed
    levels (relative EMF of the test tone), the output amplitudes at the 50 Ohm port and each
    reading's size in codes (RF on minus RF off: its resolution, if you want to weight).
    Return its coefficients (np.polyfit order); ``one_db_point`` and ``test`` below read the
    small-signal value from the last one and the compression from the curve, so fit the gain
    (dB) against something of the level, e.g. its square (the input power). The handout's
    section 'The tester' compares the choices on this LNA."""
    raise NotImplementedError("fit the compression curve: return np.polyfit(...) of the gain in dB")


def one_db_point(c: np.ndarray, top: float) -> float:
    """YOUR 1 dB POINT: the level where the fitted gain has fallen 1 dB below its small-signal
    value (c evaluated the way compression_fit fitted it)."""
    raise NotImplementedError("find the level where the fitted gain is 1 dB below its value at 0")


def test(data: dict) -> dict:
    b = data["board"]
    w = 2 * math.pi * b["f0"]
    hco = abs(b["rl"] / (b["rl"] + 1 / (1j * w * b["co"])))
    g_lin = gain_eq19(data)
    gain_db = 20 * math.log10(g_lin) if g_lin > 0 else math.nan
    verdict = "pass" if gain_db >= data["limits"]["s21_min"] else "fail"
    if not data["readings"]["sweep"]:
        return {"gain_db": gain_db, "p1db_dbm": math.nan, "verdict": verdict}
    # the sweep: the output (at the port) at every programmed level
    levels = np.array(data["levels"], float)
    vout = np.array([amplitude(vdet(r, data), data["fits"]["o"]) for r in data["readings"]["sweep"]])
    steps = np.array([r["code"] - r["zero"] for r in data["readings"]["sweep"]], float)
    if np.count_nonzero(np.isfinite(vout) & (vout > 0)) < 4:        # too few readings for a cubic
        return {"gain_db": gain_db, "p1db_dbm": math.nan, "verdict": verdict}
    c = compression_fit(levels, hco * vout, steps)
    r1db = one_db_point(c, levels[-1] * 1.2)
    # absolute scale: at small signal the port's output is S21/2 times the EMF, and S21 is known
    # from the current injection: EMF per unit level = 2 x (small-signal output per level) / S21
    emf_per_level = 2 * 10 ** (c[-1] / 20) / g_lin
    a1db = emf_per_level * r1db
    p1db = 10 * math.log10(a1db ** 2 / (8 * b["rs"]) / 1e-3) if a1db > 0 else math.nan
    curve = [[float(10 * math.log10((emf_per_level * x) ** 2 / (8 * b["rs"]) / 1e-3)),
              float(np.polyval(c, x ** 2) + 20 * math.log10(2 / emf_per_level))]
             for x in np.linspace(levels[0], levels[-1], 40)]
    points = [[float(10 * math.log10((emf_per_level * x) ** 2 / (8 * b["rs"]) / 1e-3)),
               float(20 * math.log10(2 * y / (emf_per_level * x)))]
              for x, y in zip(levels, hco * vout) if y > 0]
    return {"gain_db": gain_db, "p1db_dbm": p1db, "verdict": verdict, "curve": curve, "points": points}
