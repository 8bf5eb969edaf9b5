import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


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
