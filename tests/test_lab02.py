"""Lab 2, the RF power detector: the reference passes the short form on the schematic and
both extracted views, the template and every planted fault are rejected by the row that
should see them (with one-line reasons), and the figures are those of a real detector:
square law at low power, a noise floor, Cin from the coupling divider, the fit written out."""

import json
import math

import numpy as np
import pytest

from anabist import lab
from conftest import fault_rows, grade_sized_template, untouched_template_is_refused_in_one_line

LAB = lab.find("02")
CHK = LAB.module
ELECTRICAL = CHK.ELECTRICAL
VIEWS = ("schematic", "pex_c", "pex_rc")


@pytest.fixture(scope="module")
def graded(reference):
    return reference(LAB)


def by_row(report):
    return {v.row.id: v for v in report.verdicts}


def value(report, rid, view="schematic", corner="tt"):
    return next(m.value for m in by_row(report)[rid].measurements
                if m.view == view and m.corner.startswith(corner))


# ---------------------------------------------------------------- the fit and range arithmetic
def test_reading_noise_of_white_noise_is_s_over_root_t():
    """Two back-to-back averages over T of white noise S V/sqrt(Hz): sigma = S / sqrt(T)."""
    f = np.logspace(-1, 9, 101)                                # the bench's grid
    s = np.full_like(f, 50e-9)
    assert CHK.reading_sigma(f, s, 1e-3) == pytest.approx(50e-9 / math.sqrt(1e-3), rel=0.01)
    # flicker noise: the difference of two averages does not shrink with T
    s1f = 2e-6 / np.sqrt(f)
    a, b = CHK.reading_sigma(f, s1f, 1e-4), CHK.reading_sigma(f, s1f, 1e-2)
    assert 0.9 < a / b < 1.1


def test_range_of_an_ideal_square_law_detector_ends_at_its_noise_floor():
    p = np.arange(-45, 5.1, 2.5)
    v = 3.6e-3 * 10 ** ((p + 20) / 10)                        # 3.6 mV at -20 dBm, 1 dB/dB
    r = CHK.own_range(p, v, 0.0, 1.0)
    assert r["span"] == 50 and r["err"] < 1e-6
    # 3 sigma of 10 uV must stay under 1 dB: Vdet >= 3 x 4.34 x 10 uV / 1 dB = 130 uV (-34.4 dBm)
    r = CHK.own_range(p, v, 10e-6, 1.0)
    assert (r["lo"], r["hi"]) == (-32.5, 5.0)
    assert CHK.own_range(p, v, 10e-6, 0.5)["lo"] == -30.0
    # a fixed fit made elsewhere: a 1.5 dB lower sensitivity is out by 1.5 dB everywhere
    c = CHK.fit(p, v)
    assert CHK.fixed_range(c, p, v * 10 ** (-0.15), 0.0, 1.0)["span"] == 0
    assert CHK.fixed_range(c, p, v * 10 ** (-0.05), 0.0, 1.0)["span"] == 50
    # an offset left in the reading (no zero reading): the fit made without it misreads the
    # bottom, and a reading below zero is never in range
    assert CHK.fixed_range(c, p, v - 20e-6, 0.0, 1.0)["lo"] == -35.0
    assert np.isinf(CHK.point_errors(c, p, v - 20e-6, 0.0)[0])


# ---------------------------------------------------------------- the reference
def test_reference_meets_every_row_on_every_view_and_corner(graded):
    report, ctx = graded
    assert report.passed, report.text()
    rows = by_row(report)
    corners = {c.name for c in ctx.corners}
    for rid in ELECTRICAL:
        got = {(m.view, m.corner) for m in rows[rid].measurements}
        assert got == {(v, c) for v in VIEWS for c in corners}, rid
    mc = rows["pd.range_mc"].measurements
    assert [m.view for m in mc] == ["schematic"] and mc[0].corner == f"mc({len(ctx.seeds)})"
    assert len(ctx.seeds) >= 30 and ctx.data["mc"] is True
    for rid in ("pd.area", "pd.drc", "pd.lvs"):
        assert rows[rid].passed and rows[rid].measurements[0].view == "layout"


def test_figures_are_physical(graded):
    report, ctx = graded
    assert 20 <= value(report, "pd.range") <= 50                     # dB, the sweep is 50 dB
    assert 0 < value(report, "pd.fit_err") < 0.5
    for view in VIEWS:
        assert 20 < value(report, "pd.cin", view) < 50                # fF: ~Cgg of the follower
    assert value(report, "pd.cin", "pex_rc") > value(report, "pd.cin")    # the layout adds some
    idd = [value(report, "pd.idd", corner=c) for c in ("ss", "tt", "ff")]
    assert 10 < idd[0] < idd[1] < idd[2] < 100                        # uA: the sinks are CTAT
    assert 30 < value(report, "pd.settle") < 1000                     # ns
    assert 1e-4 < value(report, "pd.area", "layout", "layout") < 0.005
    for (view, corner), cv in ctx.data["curves"].items():
        p, v = cv["p"], cv["v"]
        assert np.all(np.diff(v) > 0), (view, corner)                 # monotonic
        low = (p >= -40) & (p <= -25)
        slope = np.polyfit(p[low], 10 * np.log10(v[low]), 1)[0]
        assert 0.95 < slope < 1.05, (view, corner, slope)              # square law: 1 dB/dB
        top = np.polyfit(p[-3:], 10 * np.log10(v[-3:]), 1)[0]
        assert 0.45 < top < 0.8, (view, corner, top)                  # towards peak detection
        assert 5e-6 < cv["sigma"] < 50e-6                            # flicker floor of a reading
        assert abs(cv["v0"]) < 1e-6                                  # the replica: no offset
        assert np.max(cv["ripple"] / v) < 0.2                         # filter: ripple pp vs Vdet
    d = ctx.data["mc_range"]["schematic"]
    assert 1e-3 < np.std(d["off"]) < 5e-3                             # replica mismatch, V
    assert len(np.unique(d["off"])) == len(d["off"])
    assert min(d["spans"]) > np.median(d["raw"])                      # the zero reading matters


def test_hand_analysis_matches_the_schematic(graded):
    """Square law with n = 1.5 and the coupling divider predict Vdet within 30 % and Cin
    within 15 % at typical."""
    _, ctx = graded
    cv = ctx.data["curves"][("schematic", ctx.corners[0].name)]
    for q in (-40.0, -30.0, -20.0):
        h = CHK.hand(ctx.data["params"], q)
        sim = cv["v"][int(np.argmin(np.abs(cv["p"] - q)))]
        assert h["vdet"] == pytest.approx(sim, rel=0.3), q
    assert CHK.hand(ctx.data["params"], -40)["cin"] * 1e15 == pytest.approx(cv["cin"], rel=0.15)


def test_fit_is_written_with_the_design_and_reads_power_back(graded):
    _, ctx = graded
    fits = json.loads(ctx.data["fit_json"].read_text())
    assert set(fits["typical"]) == set(VIEWS)
    for view in VIEWS:
        t = fits["typical"][view]
        c = np.array(t["coef"])
        for corner in (c_.name for c_ in ctx.corners):
            cv = ctx.data["curves"][(view, corner)]
            lo, hi = fits["corners"][view][corner]["span_dbm"]
            keep = (cv["p"] >= max(lo, -20)) & (cv["p"] <= hi)
            err = np.polyval(c, np.log(cv["v"][keep])) - cv["p"][keep]
            assert np.max(np.abs(err)) < 1.0, (view, corner)


# ---------------------------------------------------------------- templates and faults
def test_untouched_template_is_refused_in_one_line():
    untouched_template_is_refused_in_one_line(LAB, "detector.spice")


def test_sized_template_without_layout_names_the_layout_script(tmp_path):
    rows = grade_sized_template(LAB, tmp_path, "detector.spice")
    assert rows["pd.lvs"].worst.detail.endswith("NotImplementedError: draw the cell: place the devices, "
                                                 "wire them and add the six pins (in out ref vdd vss ib), "
                                                 "then return the Tcl")
    assert "layout.py:" in rows["pd.area"].worst.detail
    # the schematic is still graded, and passes
    for rid in ("pd.range", "pd.range_typ", "pd.cin"):
        sch = [m for m in rows[rid].measurements if m.view == "schematic"]
        assert len(sch) == 3 and all(rows[rid].row.passes(m.value) for m in sch), rid


def test_faults_cover_the_brief():
    expect = {f.name: f.expect for f in LAB.faults.values()}
    assert expect == {"m2_spacing": "pd.drc", "cc_small_layout": "pd.lvs", "cc_small": "pd.range_typ",
                      "s1_open": "pd.lvs", "vdd_s1_short": "pd.lvs"}


# A fault's grade asks for the row that must catch it and the rows the test reads (None: all)
READS = {"m2_spacing": ("pd.drc", "pd.lvs"), "cc_small_layout": ("pd.drc", "pd.lvs"),
         "s1_open": ("pd.drc", "pd.lvs"), "vdd_s1_short": ("pd.drc", "pd.lvs"), "cc_small": None}


@pytest.mark.parametrize("fault", sorted(LAB.faults))
def test_planted_fault_is_rejected_by_its_row(fault, graded):
    report, _ = LAB.grade(fault=fault, quiet=True, n=2, rows=fault_rows(LAB, fault, READS))
    failed = {v.row.id for v in report.failures()}
    assert LAB.faults[fault].expect in failed, report.text()
    rows = by_row(report)
    if fault == "m2_spacing":                  # a DRC fault is not an LVS fault
        assert rows["pd.lvs"].passed and "met2.2" in rows["pd.drc"].worst.detail
    if fault == "cc_small_layout":             # only the sizes differ
        assert rows["pd.drc"].passed
        assert rows["pd.lvs"].worst.detail.startswith("property errors: w layout 2 vs schematic 14")
    if fault in ("s1_open", "vdd_s1_short"):
        assert rows["pd.drc"].passed and "netlists do not match" in rows["pd.lvs"].worst.detail
    if fault == "cc_small":                    # the schematic itself: its range rows fail
        ref = by_row(graded[0])
        for rid in ("pd.range_typ", "pd.range_fine", "pd.range_mc", "pd.fit_err"):
            sch = [m for m in rows[rid].measurements if m.view == "schematic"]
            assert sch and not all(rows[rid].row.passes(m.value) for m in sch), rid
        lost = value(graded[0], "pd.range") - value(report, "pd.range")
        assert lost >= 10, lost                                      # dB of range gone
        assert value(report, "pd.cin") < 0.3 * value(graded[0], "pd.cin")
        assert "property errors" in rows["pd.lvs"].worst.detail    # and LVS sees it too
        assert ref["pd.range_typ"].passed
