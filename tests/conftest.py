import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"

import os  # noqa: E402

import pytest  # noqa: E402

# A deck run before in this test session, with the same text and included files, is not run
# again: its outputs are copied (anabist.sim; ngspice is deterministic with fixed seeds).
# Faults still grade themselves: only their decks the fault does not change are copied.
os.environ["ANABIST_SIM_CACHE"] = "1"

_GRADED: dict = {}


@pytest.fixture(scope="session")
def reference():
    """``reference(lab)``: the lab's reference graded in the short form, once per test session
    and shared by every test that reads it (rows, figures, datasheet notes, fault baselines).
    The grade is also kept in build/graded/ for the open list (anabist.status)."""
    def get(lab):
        if lab.name not in _GRADED:
            _GRADED[lab.name] = lab.grade(quiet=True)
        return _GRADED[lab.name]
    return get


def untouched_template_is_refused_in_one_line(lab, netlist: str) -> None:
    """Grading a lab's untouched template exits 1, no traceback, and one line that names the
    template's netlist and its unset parameters; no row is graded."""
    import subprocess
    where = f"labs/{lab.name}/template"
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", lab.name, "-q", "--design", where],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr
    refused = [ln for ln in p.stdout.splitlines() if ln.startswith("  refused: ")]
    assert len(refused) == 1, p.stdout
    assert f"{where}/{netlist}:" in refused[0] and "not set ('?')" in refused[0]
    assert f"REFUSED (1 reason; no row of {len(lab.rows())} graded)" in p.stdout


def fault_rows(lab, fault: str, reads: dict) -> tuple[str, ...] | None:
    """The rows a planted fault's own grade asks for: the row that must catch it and those the
    test reads besides (``reads[fault]``; None there: every row)."""
    if fault in reads and reads[fault] is None:
        return None
    return (lab.faults[fault].expect, *reads.get(fault, ()))


def grade_sized_template(lab, tmp_path, netlist: str):
    """The template with the reference's sizes but its layout script untouched: rows by id."""
    import shutil
    d = tmp_path / "mine"
    shutil.copytree(lab.folder / "template", d)
    shutil.copy(lab.folder / "reference" / netlist, d / netlist)
    report, _ = lab.grade(design=d, quiet=True, n=2, tag="test-sized-template")
    assert not report.passed
    return {v.row.id: v for v in report.verdicts}


# ---------------------------------------------------------------- time by test module
_SECONDS: dict = {}


def pytest_runtest_logreport(report):
    name = report.nodeid.split("::")[0]
    _SECONDS[name] = _SECONDS.get(name, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    """Where the suite's time goes, a line per module (setup, call and teardown summed; a
    shared reference grade counts where it is first asked for)."""
    if not _SECONDS:
        return
    terminalreporter.write_sep("-", "time by test module")
    for name, s in sorted(_SECONDS.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{s / 60:6.1f} min  {name}")
    terminalreporter.write_line(f"{sum(_SECONDS.values()) / 60:6.1f} min  in all")
