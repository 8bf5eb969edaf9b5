import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"

import pytest  # noqa: E402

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


def untouched_template_fails_in_one_line_per_row(lab, netlist: str) -> None:
    """Grading a lab's untouched template exits 1, no traceback, one FAIL line per row that
    names the template's netlist and the unset parameter."""
    import subprocess
    prefix = lab.rows()[0].id.split(".")[0] + "."
    where = f"labs/{lab.name}/template"
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", lab.name, "-q", "--design", where],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stdout + p.stderr
    rows = [ln for ln in p.stdout.splitlines() if ln.startswith(prefix)]
    assert len(rows) == len(lab.rows())
    for ln in rows:
        assert "FAIL" in ln and f"{where}/{netlist}: parameter" in ln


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
