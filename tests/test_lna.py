"""The LNA under test (labs/00_lna_cut): short form passes, faults and broken decks fail."""

import subprocess
import sys

import pytest

from anabist import ROOT, lab
from conftest import CASES

LNA = lab.find("00")


@pytest.fixture(scope="module")
def graded(reference):
    return reference(LNA)


def test_reference_meets_every_row_at_short_form_corners(graded):
    report, ctx = graded
    assert report.passed, report.text()
    for v in report.verdicts:              # every row measured at typical and both extremes
        assert {m.corner for m in v.measurements} == {c.name for c in ctx.corners}


def test_figures_are_physical(graded):
    report, _ = graded
    by = {v.row.id: v for v in report.verdicts}
    tt = {rid: next(m.value for m in v.measurements if m.corner.startswith("tt")) for rid, v in by.items()}
    assert 15 < tt["lna.s21"] < 30 and tt["lna.nf"] > 0.2
    assert -25 < tt["lna.p1db"] < 0 and 1 < tt["lna.power"] < 20
    assert 50 < tt["lna.zgate"] < 300


@pytest.mark.parametrize("fault", sorted(LNA.faults))
def test_planted_fault_is_rejected_by_its_row(fault):
    report, _ = LNA.grade(fault=fault, quiet=True)
    failed = {v.row.id for v in report.failures()}
    assert LNA.faults[fault].expect in failed


def test_broken_student_deck_is_one_line_not_a_traceback():
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", "00", "-q",
                        "--design", str(CASES / "lna_syntax_error")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr
    refused = [ln for ln in p.stdout.splitlines() if ln.startswith("  refused: ")]
    assert len(refused) == 1
    assert "tests/cases/lna_syntax_error/lna_cut.spice:8: XM2 W={wf*nf2 nf={nf2}: " \
           "'{wf*nf2 nf={nf2}' is not an expression" in refused[0]
