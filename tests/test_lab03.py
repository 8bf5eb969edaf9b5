"""Lab 3, the 8-bit SAR ADC: the arithmetic the checker judges with (behavioural SAR loop,
residue levels, FFT, noise integral, probit), the logic's two views made from sar_logic.v,
then the reference passes the short form at every corner, the template fails in one line per
row, and every planted fault is rejected by the row it names (the conversions are not
simulated once a cheap bench has failed: each fault costs about two minutes on two cores)."""

import math
import sys

import numpy as np
import pytest

from anabist import lab
from conftest import fault_rows, untouched_template_is_refused_in_one_line

LAB = lab.find("03")
CHK = LAB.module
IDEAL = np.array([2.0 ** k for k in range(8)] + [1.0]) / 256


# ---------------------------------------------------------------- arithmetic, no simulator
def test_ideal_weights_give_an_ideal_transfer():
    th = CHK.trial_thresholds(IDEAL, 1.8, 0.9)
    assert th[128] == pytest.approx(0.9) and th[1] == pytest.approx(1.8 / 256)
    li = CHK.linearity(th)
    assert np.max(np.abs(li["dnl"])) < 1e-9 and np.max(np.abs(li["inl"])) < 1e-9
    assert li["lsb"] == pytest.approx(1.8 / 256) and li["missing"] == 0
    mid = (np.arange(256) + 0.5) * 1.8 / 256              # the middle of every code
    assert list(CHK.sar_codes(mid, th)) == list(range(256))


def test_one_msb_unit_missing_is_a_missing_code_at_the_carry():
    w = IDEAL.copy()
    w[7] = 127 / 256
    li = CHK.linearity(CHK.trial_thresholds(w, 1.8, 0.9))
    assert li["missing"] == 1 and li["dnl"][127 - 1] == pytest.approx(-1.0, abs=0.01)
    w[7] = 129 / 256                      # one unit too many: a code 2 LSB wide
    li = CHK.linearity(CHK.trial_thresholds(w, 1.8, 0.9))
    assert li["dnl"][127 - 1] == pytest.approx(1.0, abs=0.01)


def test_brief_mismatch_reproduces_the_hand_analysis():
    """2.6 um units at A = 2.8 %.um: 3 sigma DNL 0.49 LSB at the MSB carry, INL 0.24 LSB."""
    bm = CHK.brief_mismatch(2.6, 0.15)
    assert bm["sigma_u"] == pytest.approx(0.0102, rel=0.01)
    assert bm["dnl3"] == pytest.approx(0.49, abs=0.03) and bm["dnl_code"] == 127
    assert bm["inl3"] == pytest.approx(0.24, abs=0.03)
    assert CHK.brief_mismatch(1.0, 0.15, draws=300)["dnl3"] > 1.0      # an undersized unit


def test_trials_follow_the_binary_search():
    assert list(CHK.trials(np.array([0]))[0]) == [128, 64, 32, 16, 8, 4, 2, 1]
    assert list(CHK.trials(np.array([127]))[0]) == [128, 64, 96, 112, 120, 124, 126, 127]
    assert list(CHK.trials(np.array([128]))[0]) == [128, 192, 160, 144, 136, 132, 130, 129]


def test_levels_from_residues_of_an_ideal_converter():
    """top - vcm at trial T is vin - T LSB for an ideal DAC: the levels, DNL and INL follow."""
    s, vcm = 1.8 / 256, 0.9
    vins = np.array(CHK.carry_inputs(type("C", (), {"vdd": 1.8})(), (64, 128, 192)))
    th = CHK.trial_thresholds(IDEAL, 1.8, vcm)
    codes = CHK.sar_codes(vins, th)
    res = vcm + vins[:, None] - CHK.trials(codes) * s
    tl = CHK.train_linearity(vins, codes, res, vcm, s)
    assert tl["lsb"] == pytest.approx(s) and not tl["wrong"]
    assert set(tl["dnl"]) >= {63, 64, 127, 128, 191, 192}
    assert max(abs(x) for x in tl["dnl"].values()) < 1e-9
    # a 0.3 LSB error in the level of trial 128 shows as +-0.3 LSB of DNL either side
    res2 = res - np.where(CHK.trials(codes) == 128, 0.3 * s, 0.0)
    tl2 = CHK.train_linearity(vins, codes, res2, vcm, s)
    assert tl2["dnl"][127] == pytest.approx(0.3, abs=0.01) and tl2["dnl"][128] == pytest.approx(-0.3, abs=0.01)
    # a decision against a large residue is reported
    bad = codes.copy()
    bad[0] ^= 1 << 6
    assert CHK.train_linearity(vins, bad, res, vcm, s)["wrong"]


def test_sinad_of_an_ideal_quantiser_is_eight_bits():
    n, m = 128, 53
    x = 127.5 + 0.95 * 128 * np.sin(2 * np.pi * m * np.arange(n) / n)
    sd = CHK.sinad(np.clip(np.round(x), 0, 255), m)
    assert 7.8 < sd["enob"] < 8.2
    assert CHK.sinad(np.clip(np.round(x + np.random.default_rng(1).normal(0, 2, n)), 0, 255), m)["enob"] < 6.8


def test_noise_integral_and_probit():
    t = 0.2e-9
    f = np.logspace(3, 11, 81)
    s = np.full_like(f, 7e-9)
    # white noise through a t-long integrating window: S^2 / (2 t)
    assert CHK.noise_sigma(f, s, t, 1e3) == pytest.approx(7e-9 / math.sqrt(2 * t), rel=0.05)
    rng = np.random.default_rng(4)
    x = np.array([-1.5, -0.5, 0, 0.5, 1.5]) * 1e-3
    ones = np.array([np.sum(rng.normal(0.2e-3, 1e-3, 4000) < xi) for xi in x])
    mu, sg = CHK.probit(x, ones, 4000)
    assert mu == pytest.approx(0.2e-3, abs=0.05e-3) and sg == pytest.approx(1e-3, rel=0.05)


def test_injected_noise_repeats_from_its_seed():
    """ngspice's TRNOISE is not seeded: the benches take its waveform from a fixed seed."""
    a = CHK.noise_pwl(0.9, 1e-3, 100e-9, 1e-4, seed=2)
    assert a == CHK.noise_pwl(0.9, 1e-3, 100e-9, 1e-4, seed=2) != CHK.noise_pwl(0.9, 1e-3, 100e-9, 1e-4, seed=3)
    t, v = np.array(a).T
    assert np.allclose(np.diff(t), 100e-9) and t[-1] >= 1e-4
    assert np.mean(v) == pytest.approx(0.9, abs=1e-4) and np.std(v) == pytest.approx(1e-3, rel=0.05)


def test_bounce_waveform_rings_after_each_edge():
    pwl = CHK.bounce_pwl(1.8, [100e-9, 200e-9], [150e-9], 300e-9)
    t, v = np.array(pwl).T
    assert np.all(np.diff(t) > 0) and v[0] == 1.8 and v[-1] == pytest.approx(1.8)
    assert 0.05 < np.max(np.abs(v - 1.8)) <= CHK.BOUNCE["amp"] + 1e-9
    assert np.all(np.abs(v[(t > 60e-9) & (t < 99e-9)] - 1.8) < 1e-9)


def test_the_committed_logic_is_what_yosys_makes_of_sar_logic_v(tmp_path):
    sys.path.insert(0, str(CHK.HERE / "logic"))
    try:
        import build as logic_build
    finally:
        sys.path.pop(0)
    spice, xspice = logic_build.main(tmp_path)
    assert spice.read_text() == CHK.LOGIC["transistor"].read_text()
    assert xspice.read_text() == CHK.LOGIC["xspice"].read_text()
    cells = [ln.split()[-1] for ln in spice.read_text().splitlines() if ln.startswith("X")]
    assert len(cells) > 30 and all(c.startswith("sky130_fd_sc_hd__") for c in cells)
    assert sum("df" in c for c in cells) == 18          # 10-step ring + 8-bit register


# ---------------------------------------------------------------- grading
@pytest.fixture(scope="module")
def graded(reference):
    return reference(LAB)


def by_row(report):
    return {v.row.id: v for v in report.verdicts}


def test_reference_meets_every_row(graded):
    report, ctx = graded
    assert report.passed, report.text()
    rows = by_row(report)
    corners = {c.name for c in ctx.corners}
    for rid in ("adc.dnl", "adc.inl", "adc.idd"):
        assert {m.corner for m in rows[rid].measurements if m.view == "transistor"} == corners, rid
    assert {m.corner for m in rows["adc.psrr"].measurements} == corners
    assert {m.view for m in rows["adc.dnl"].measurements} == {"weights", "transistor"}
    assert any(m.corner == f"mc({len(ctx.seeds)})" for m in rows["adc.dnl"].measurements)
    assert len(ctx.seeds) >= 30 and not ctx.data.get("gate")


def test_reference_figures_are_physical(graded):
    _, ctx = graded
    d = ctx.data
    for name, cv in d["comparator"].items():
        assert 0.05e-9 < cv["tdec"][0.1] < 10e-9, name                 # well inside the 49 ns slot
        assert 0.05e-3 < cv["sigma"] < 2.6e-3, name                     # the hand analysis' budget
        assert abs(cv["kick_res"]) < 0.1, name
    assert 0.5e-3 < d["offset"]["sigma"] < 20e-3
    # the switch is tracked at its own worst corner too (cold, slow, low supply), where the
    # first reference's transmission gate left 11 LSB
    assert set(d["track"]) == {c.name for c in ctx.corners} | {"ss_1v62_m40C"}
    assert max(d["track"]["ss_1v62_m40C"]) < 0.25
    for name, tv in d["trains"].items():
        # the transistor-level logic and its XSPICE model agree, and the levels are the DAC's
        assert list(tv["codes"]) == list(tv["xcodes"]), name
        assert tv["lin"]["lsb"] == pytest.approx(float(name.split("_")[1][:4].replace("v", ".")) / 256, rel=0.03)
        ia, idg, ir = tv["current"]
        assert ia > 0 and idg > 0 and ir > 0 and ia + idg + ir < 40e-6   # the issue's goal
    # the injected noise is the noise the comparator sees
    nc = d["noisecheck"]
    assert nc["sigma"] == pytest.approx(nc["injected"], rel=0.25)
    assert 7.3 < d["fft"]["enob"] < 8.1
    # the converter does not move under 180 mV of ringing on DVDD
    assert d["bounce"]["spread"] == 0 and d["bounce"]["dres"] < 0.1


def test_untouched_template_is_refused_in_one_line():
    untouched_template_is_refused_in_one_line(LAB, "sar_adc.spice")


def test_faults_cover_the_issue():
    expect = {f.name: f.expect for f in LAB.faults.values()}
    assert expect == {"msb_unit_open": "adc.dnl", "comp_tail_shrunk": "adc.tdec", "switch_mis_sized": "adc.track"}


# A fault's grade asks for the row that must catch it and the rows the test reads (None: all)
READS: dict = {}


@pytest.mark.parametrize("fault", sorted(LAB.faults))
def test_planted_fault_is_rejected_by_its_row(fault):
    report, ctx = LAB.grade(fault=fault, quiet=True, n=4, rows=fault_rows(LAB, fault, READS))
    failed = {v.row.id for v in report.failures()}
    assert LAB.faults[fault].expect in failed, report.text()
    why = " ".join(ctx.data.get("gate", []))
    if fault == "msb_unit_open":            # the weights see it: a missing code at the MSB carry
        li = ctx.data["linearity"]["dac_nominal"][0]
        assert li["dnl"][127 - 1] == pytest.approx(-1, abs=0.05)       # code 127 (all but) missing
    if fault == "comp_tail_shrunk":         # fast corners still decide in time, ss does not
        cv = ctx.data["comparator"]
        assert cv["ss_1v62_125C"]["t_meta"] > CHK.SLOT > cv["tt_1v80_27C"]["t_meta"]
        assert "ss_1v62_125C" in why
    if fault == "switch_mis_sized":
        assert max(ctx.data["track"]["ss_1v62_125C"]) > CHK.TRACK_TOL_LSB and "sampling switch" in why
