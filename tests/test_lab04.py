"""Lab 4, the LNA's self-test: the reference passes the short form (the chain from RF source to
ADC codes, the tester in the sandbox, the end-to-end decks, the layout), the template is
refused in one line, every planted fault (a bad LNA, a bad tester, a bad reference, a bad
layout) is rejected by the row that should see it."""

import math
import subprocess
import sys

import numpy as np
import pytest

from anabist import ROOT, lab
from conftest import fault_rows, untouched_template_is_refused_in_one_line

LAB = lab.find("04")
CHK = LAB.module


@pytest.fixture(scope="module")
def graded(reference):
    return reference(LAB)


def by_row(report):
    return {v.row.id: v for v in report.verdicts}


def values(report, rid):
    return {m.corner: m.value for m in by_row(report)[rid].measurements}


def test_reference_meets_every_row(graded):
    report, ctx = graded
    assert report.passed, report.text()
    rows = by_row(report)
    corners = {c.name for c in ctx.corners}
    for rid in ("st.gain_err", "st.p1db_err", "st.verdict", "st.ds21", "st.e2e", "st.vmax", "st.fwd"):
        assert {m.corner for m in rows[rid].measurements} == corners, rid
    mc = rows["st.gain_mc"].measurements
    assert len(mc) == 1 and mc[0].corner == f"mc({len(ctx.seeds)})" and len(ctx.seeds) >= 30
    for rid in ("st.area", "st.drc", "st.lvs"):
        assert rows[rid].passed and rows[rid].measurements[0].view == "layout"
    # the end-to-end decks sample the composition's levels within half an LSB at every corner:
    # the same codes, or a neighbour where a level lies that close to a transition
    assert all(0 <= v <= 0.5 for v in values(report, "st.e2e").values())
    assert set(ctx.data["e2e"]) == corners
    for c, x in ctx.data["e2e"].items():
        assert all(abs(a - b) <= 1 for a, b in zip(x["codes"], x["comp"])), c


def test_figures_are_physical(graded):
    report, ctx = graded
    refs, est = ctx.data["refs"], ctx.data["est"]
    for c, r in refs.items():
        assert 17.5 < r["s21"] < 21 and -17 < r["p1db"] < -12, c          # the LNA, as Lab 0 measures it
        assert abs(r["s21"] - r["s21_bare"]) < 0.2, c
        e = est[c]
        assert e["verdict"] == "pass" and abs(e["gain_db"] - r["s21"]) < 1 and abs(e["p1db_dbm"] - r["p1db"]) < 1
    # the readings: R1 as Lab 1 draws it, the generator's node and the output in their ranges
    for c, d in ctx.data["rf"].items():
        assert 120 < d["r1"] < 140, c
        vm = d["steps"]["ci"]["m"] - d["off"]["m"]
        vo = [d["steps"][f"k{i}"]["o"] - d["off"]["o"] for i in range(len(CHK.LEVELS))]
        assert 2e-3 < vm < 20e-3 and np.all(np.diff(vo) > 0) and 1e-3 < vo[0] < vo[-1] < 0.4, c
    # the interface's gains, characterised at tt: near 4, 16 and 64 (the string's heads cost a few %)
    g = ctx.data["chars"]["gains"]
    assert 3.4 < g["t1"] < 4.1 and 13.5 < g["t4"] < 16.5 and 54 < g["t16"] < 66
    # every reading of the test within the ADC's range, every zero above its bottom
    for c, codes in ctx.data["codes"].items():
        z, s = codes[0::2], codes[1::2]
        assert min(z) > 20 and max(s) < 250 and all(b > a for a, b in zip(z, s)), c
    # stress: no terminal pair beyond the corner's supply, no junction forward biased
    assert max(values(report, "st.vmax").values()) <= 1.98
    assert max(values(report, "st.fwd").values()) < 0.1


def test_the_tester_runs_in_the_sandbox_and_needs_the_zero(graded, tmp_path):
    """The tester is the student's code: the grader calls it through the sandbox runner. The
    same codes through a tester that skips the zero reading: the interface's pedestal, common
    to the gain's two readings, hardly moves the gain, but the sweep's P1dB is dB off."""
    _, ctx = graded
    ref = LAB.folder / "reference" / "tester.py"
    for c, data in ctx.data["tester_data"].items():
        out = CHK.layout.run_script(ref, "test", data, tmp_path / f"t_{c}", "tester.py", kind="json")
        assert out["verdict"] == "pass" and math.isfinite(out["p1db_dbm"])
        assert out["gain_db"] == pytest.approx(ctx.data["est"][c]["gain_db"], abs=1e-9)
        assert out["p1db_dbm"] == pytest.approx(ctx.data["est"][c]["p1db_dbm"], abs=1e-9)
    data = ctx.data["tester_data"]["tt_1v80_27C"]
    gain = dict(data, readings={"ci": data["readings"]["ci"], "sweep": []})
    out = CHK.layout.run_script(ref, "test", gain, tmp_path / "g", "tester.py", kind="json")
    assert math.isnan(out["p1db_dbm"]) and out["verdict"] == "pass"
    raw = tmp_path / "raw" / "tester.py"
    raw.parent.mkdir()
    text = ref.read_text()
    assert text.count('reading["code"] - reading["zero"]') == 1
    raw.write_text(text.replace('reading["code"] - reading["zero"]', 'reading["code"]'))
    for c, data in ctx.data["tester_data"].items():
        out = CHK.layout.run_script(raw, "test", data, tmp_path / f"r_{c}", "tester.py", kind="json")
        assert abs(out["p1db_dbm"] - ctx.data["refs"][c]["p1db"]) > 2, c


def test_untouched_template_is_refused_in_one_line():
    untouched_template_is_refused_in_one_line(LAB, "self_test.spice")


def test_template_tester_fails_readably_in_the_sandbox(graded, tmp_path):
    """The template's tester on the reference's codes: the gain is there (equation (19) is
    given), the compression fit is the student's: one line naming the script and the line."""
    from anabist import AnabistError
    _, ctx = graded
    data = ctx.data["tester_data"]["tt_1v80_27C"]
    with pytest.raises(AnabistError) as e:
        CHK.layout.run_script(LAB.folder / "template" / "tester.py", "test", data, tmp_path / "t", "tester.py",
                              kind="json")
    assert "tester.py:" in str(e.value) and "NotImplementedError" in str(e.value) and "\n" not in str(e.value)


def test_faults_cover_the_brief():
    expect = {f.name: f.expect for f in LAB.faults.values()}
    assert expect == {"lna_m1_narrow": "st.verdict", "lna_gate_leak": "st.verdict", "fit_not_zeroed": "st.gain_err",
                      "adc_vref_halved": "st.p1db_err", "amp_o1_open": "st.lvs", "amp_m2_spacing": "st.drc"}


# A fault's grade asks for the row that must catch it and the rows the test reads (None: all)
READS = {"lna_gate_leak": ("st.gain_err",), "amp_m2_spacing": ("st.lvs",), "amp_o1_open": ("st.drc",)}


@pytest.mark.parametrize("fault", sorted(LAB.faults))
def test_planted_fault_is_rejected_by_its_row(fault, graded):
    report, ctx = LAB.grade(fault=fault, quiet=True, rows=fault_rows(LAB, fault, READS))
    failed = {v.row.id for v in report.failures()}
    assert LAB.faults[fault].expect in failed, report.text()
    rows = by_row(report)
    if fault in ("lna_m1_narrow", "lna_gate_leak"):
        # the LNA is bad: S21 (AC) under 15 dB at every corner, and the tester says so
        for c, r in ctx.data["refs"].items():
            assert r["s21"] < 15 and ctx.data["est"][c]["verdict"] == "fail", c
    if fault == "lna_gate_leak":
        # a matching defect is tracked: the estimate follows S21 down (the thesis: within 0.45 dB)
        assert rows["st.gain_err"].passed, report.text()
    if fault == "amp_m2_spacing":
        assert rows["st.lvs"].passed and "met2.2" in rows["st.drc"].worst.detail
    if fault == "amp_o1_open":
        assert rows["st.drc"].passed
    if fault == "fit_not_zeroed":
        # zeroed readings of millivolts through a fit of raw levels near 0.6 V: no gain at all
        assert all(not v <= 1 for v in values(report, "st.gain_err").values())
    if fault == "adc_vref_halved":
        # the zeros fall below the ADC's range: the tester reads nothing and says so
        assert all(math.isnan(e["p1db_dbm"]) for e in ctx.data["est"].values())


def test_grading_layout_rows_runs_no_simulation():
    report, ctx = LAB.grade(quiet=True, rows=("st.drc", "st.lvs"), tag="test-rows")
    assert [v.row.id for v in report.verdicts] == ["st.drc", "st.lvs"] and report.passed
    assert not (ctx.work / "sim").exists()
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", "04", "--rows", "st.nope"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "04_self_test has no row st.nope" in p.stderr
