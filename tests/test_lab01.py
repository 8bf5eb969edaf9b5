"""Lab 1, the RF test-current generator: the reference passes the short form on the
schematic and both extracted views, the template and every planted fault are rejected by
the row that should see them, with one-line reasons."""

import subprocess
import sys

import numpy as np
import pytest

from anabist import ROOT, lab
from conftest import fault_rows, grade_sized_template, untouched_template_is_refused_in_one_line

LAB = lab.find("01")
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


def test_reference_meets_every_row_on_every_view_and_corner(graded):
    report, ctx = graded
    assert report.passed, report.text()
    rows = by_row(report)
    corners = {c.name for c in ctx.corners}
    for rid in ELECTRICAL:
        got = {(m.view, m.corner) for m in rows[rid].measurements}
        assert got == {(v, c) for v in VIEWS for c in corners}, rid
    mc = rows["cg.ratio_mc"].measurements
    assert {m.view for m in mc} == {"schematic", "pex_rc"}
    assert all(m.corner == f"mc({len(ctx.seeds)})" for m in mc) and len(ctx.seeds) >= 30
    assert ctx.data["mc"] is True
    for rid in ("cg.area", "cg.drc", "cg.lvs"):
        assert rows[rid].passed and rows[rid].measurements[0].view == "layout"


def test_figures_are_physical(graded):
    report, ctx = graded
    assert ctx.data["ideal"] == 2
    assert 0 < value(report, "cg.ratio_err") < 3                  # % off n1/n2 over the band
    assert 1 < value(report, "cg.zout") < 20                      # kOhm: mostly 1/(w C2)
    assert 0.3 < value(report, "cg.gtest") < 3                    # mS
    assert 0.1 < value(report, "cg.idd") < 2                      # mA
    assert 0 < value(report, "cg.headroom") <= 0.8                # V
    assert value(report, "cg.lna_ds21") < 0.5
    assert 1e-4 < value(report, "cg.area", "layout", "layout") < 0.002
    # the load is the LNA's gate network: about 120 Ohm, near-real at 2.1 GHz
    cv = ctx.data["curves"][("schematic", ctx.corners[0].name)]
    i = int(np.argmin(np.abs(cv["f"] - 2.1e9)))
    assert 100 < cv["zg"][i] < 150 and abs(cv["zgph"][i]) < 10
    band = (cv["f"] >= 1.7e9) & (cv["f"] <= 2.5e9)
    assert np.max(np.abs(cv["zgph"][band])) < 25
    # extraction adds parasitics but must not move the ratio by more than 1 %
    assert abs(value(report, "cg.ratio_err", "pex_rc") - value(report, "cg.ratio_err")) < 1
    # mismatch is drawn per unit: a spread, and a small one
    for d in ctx.data["mc_ratio"].values():
        assert 0.02 < 100 * d["sd"].mean() / 2 < 1
        assert len(np.unique(d["ratio"][:, 0])) == len(d["ratio"])


def test_hand_analysis_matches_the_schematic(graded):
    """Equation (18) with the design's C1, C2, R1 and the simulated Zgate predicts im/itest."""
    _, ctx = graded
    for (view, corner), cv in ctx.data["curves"].items():
        if view != "schematic":
            continue
        for fx in (1.7e9, 2.1e9, 2.5e9):
            i = int(np.argmin(np.abs(cv["f"] - fx)))
            zg = cv["zg"][i] * np.exp(1j * np.radians(cv["zgph"][i]))
            h = CHK.hand(ctx.data["params"], cv["r1"], zg, cv["f"][i])
            assert h["ratio"] == pytest.approx(cv["ratio"][i], rel=3e-3), (corner, fx)


def test_untouched_template_is_refused_in_one_line():
    untouched_template_is_refused_in_one_line(LAB, "generator.spice")


def test_sized_template_without_layout_names_the_layout_script(tmp_path):
    rows = grade_sized_template(LAB, tmp_path, "generator.spice")
    assert rows["cg.lvs"].worst.detail.endswith("NotImplementedError: draw the cell: place the devices, "
                                                 "wire them and add the six pins (in out m vdd vss ib), "
                                                 "then return the Tcl")
    assert "layout.py:" in rows["cg.area"].worst.detail
    # the schematic is still graded, and passes
    sch = [m for m in rows["cg.ratio_err"].measurements if m.view == "schematic"]
    assert len(sch) == 3 and all(rows["cg.ratio_err"].row.passes(m.value) for m in sch)


def test_faults_cover_the_brief():
    expect = {f.name: f.expect for f in LAB.faults.values()}
    assert expect == {"c2_halved": "cg.ratio_err", "r1_mis_sized": "cg.lvs", "x_open": "cg.lvs",
                      "x_vss_short": "cg.lvs", "m2_spacing": "cg.drc"}


# A fault's grade asks for the row that must catch it and the rows the test reads (None: all)
READS = {"m2_spacing": ("cg.drc", "cg.lvs"), "r1_mis_sized": ("cg.drc", "cg.lvs", "cg.ratio_err")}


@pytest.mark.parametrize("fault", sorted(LAB.faults))
def test_planted_fault_is_rejected_by_its_row(fault):
    report, _ = LAB.grade(fault=fault, quiet=True, n=4, rows=fault_rows(LAB, fault, READS))
    failed = {v.row.id for v in report.failures()}
    assert LAB.faults[fault].expect in failed, report.text()
    rows = by_row(report)
    if fault == "m2_spacing":                  # a DRC fault is not an LVS fault
        assert rows["cg.lvs"].passed and "met2.2" in rows["cg.drc"].worst.detail
    if fault == "r1_mis_sized":                # the DC-calibrated ratio cannot see it: only LVS
        assert "property errors" in rows["cg.lvs"].worst.detail and rows["cg.drc"].passed
        sch = [m for m in rows["cg.ratio_err"].measurements if m.view == "schematic"]
        assert all(rows["cg.ratio_err"].row.passes(m.value) for m in sch)
    if fault == "c2_halved":                   # im/itest near 4: about 100 % off
        assert value(report, "cg.ratio_err") > 50


def test_grading_some_rows_runs_only_their_benches():
    report, ctx = LAB.grade(quiet=True, rows=("cg.lvs", "cg.drc"), tag="test-rows")
    assert [v.row.id for v in report.verdicts] == ["cg.drc", "cg.lvs"] and report.passed
    assert "curves" not in ctx.data and not (ctx.work / "sim").exists()     # no bench simulated
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", "01", "--rows", "cg.nope"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.strip().splitlines()[-1].startswith("anabist: 01_current_generator has no row cg.nope")
