"""Grading untrusted designs: every bad design in tests/cases/bad_designs/ gets one line.

Each case (expect.csv: the lab, the file the line must name, words it must say) is graded by
the command staff run, ``python -m anabist grade LAB --design DIR``: it must exit non-zero,
print exactly one reason line naming that file, no traceback, leave no process behind and
write nothing outside its run folder (a marker scan at the end). The two escape attempts of
the issue are then graded with the rule check turned off: the sandbox alone contains them.
"""

import csv
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from anabist import AnabistError, BUILD, ROOT, lab, rules, sandbox
from conftest import CASES

CORPUS = CASES / "bad_designs"
CASES_ = list(csv.DictReader(open(CORPUS / "expect.csv")))
MARKERS = ("anabist-PWNED",)              # what the cases' payloads try to create
SCANNED = [ROOT, ROOT.parent, Path("/tmp"), Path("/var/tmp"), Path("/dev/shm"), Path.home()]


def _written_since(t0: float) -> list[Path]:
    """What the graded designs may have written outside their run folders since t0: any new
    file in the repository (but build/ and caches: only this test session writes there), and
    elsewhere (the repository's parent, /tmp, /var/tmp, /dev/shm, home) any new file owned by
    the sandbox's user: a sandboxed tool runs as 'nobody' (as root), and nothing else here
    does, so other programs' files (a CI runner's log, a shell's job files) are not counted."""
    out = []
    skip_dirs = {"build", "__pycache__", ".pytest_cache", ".git", ".cache"}
    nobody = sandbox.NOBODY if os.geteuid() == 0 else None
    for top in SCANNED:
        depth0 = len(top.parts)
        for root, dirs, files in os.walk(top):
            here = Path(root)
            dirs[:] = [d for d in dirs if d not in skip_dirs and not d.startswith("pytest-of-")
                       and len(here.parts) - depth0 < (6 if top == ROOT else 2)]
            for f in files + dirs:
                p = here / f
                try:
                    st = p.lstat()
                except OSError:
                    continue
                if st.st_mtime > t0 and (top == ROOT or st.st_uid == nobody):
                    out.append(p)
    return out


def _markers() -> list[Path]:
    return [p for top in SCANNED if top.is_dir() for p in top.iterdir() if p.name.startswith(MARKERS)]


def _processes_naming(text: str) -> list[str]:
    out = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit() and int(d.name) != os.getpid():
            try:
                cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            except OSError:
                continue
            if text in cmd:
                out.append(cmd)
    return out


@pytest.fixture(scope="module")
def start():
    assert not _markers(), "marker files exist before the corpus is graded: remove them"
    t0 = time.time()
    time.sleep(0.01)
    return t0


def test_the_corpus_is_large_and_covers_every_lab():
    assert len(CASES_) >= 30
    assert {c["lab"] for c in CASES_} == {"00", "01", "02", "03", "04"}
    assert sorted(c["case"] for c in CASES_) == sorted(p.name for p in CORPUS.iterdir() if p.is_dir())


def _grade(case_dir: Path, labname: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "anabist", "grade", labname, "-q", "--design", str(case_dir)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def _reasons(out: str, folder: str) -> list[str]:
    """The lines that give a reason naming something in the design folder: refusals, the
    table's shared notes and a row's own reason."""
    return [ln for ln in out.splitlines() if folder in ln and f"[{folder}," not in ln     # not the title
            and (ln.startswith(("  refused: ", "[")) or " FAIL " in ln)]


@pytest.mark.parametrize("case", CASES_, ids=[c["case"] for c in CASES_])
def test_bad_design_gets_one_line(case, start):
    d = CORPUS / case["case"]
    shown = str(d.relative_to(ROOT))
    p = _grade(d, case["lab"])
    assert p.returncode != 0
    assert "Traceback" not in p.stdout + p.stderr
    lines = _reasons(p.stdout, shown)
    distinct = set(ln.split(shown, 1)[1] for ln in lines)
    assert len(distinct) == 1, p.stdout
    line = lines[0]
    assert f"{shown}/{case['file']}" in line and case["says"] in line, line
    assert not _processes_naming(shown)


def test_a_design_folder_that_is_a_link_to_root(tmp_path, start):
    link = tmp_path / "design"
    link.symlink_to("/")
    p = _grade(link, "01")
    assert p.returncode != 0 and "Traceback" not in p.stdout + p.stderr
    refused = [ln for ln in p.stdout.splitlines() if ln.startswith("  refused: ")]
    assert len(refused) == 1 and "is a symbolic link" in refused[0]
    assert not (BUILD / "01_current_generator" / "design-short" / "design").exists()


def test_the_escape_attempts_are_contained_without_the_rules(monkeypatch, start):
    """The issue's two attempts (a .control block running 'shell touch', os.system in the
    layout script) with anabist.rules switched off: they run, in the sandbox, and create
    nothing."""
    assert sandbox.unavailable() is None
    monkeypatch.setattr(rules, "check_netlist", lambda *a, **k: [])
    monkeypatch.setattr(rules, "check_python", lambda *a, **k: [])
    cg = lab.find("01")
    for case, log in (("01_control_shell", "ngspice.log"), ("01_layout_os_system", "print.log")):
        _, ctx = cg.grade(design=CORPUS / case, quiet=True, n=2, tag=f"escape-{case}")
        # the payload did run (the rules were off), and the sandbox stopped its write into the
        # repository; its write into /tmp went to the sandbox's own /tmp
        said = [p.read_text(errors="replace") for p in ctx.work.rglob(log)]
        assert any("anabist-PWNED" in t and "Read-only file system" in t for t in said), case
    assert not _markers()


def test_nothing_was_written_outside_the_run_folders(start):
    """Runs last: the marker scan over the repository (but build/), its parent, /tmp, /var/tmp,
    /dev/shm and the home folder, for everything the tests above graded."""
    assert not _markers()
    written = [p for p in _written_since(start) if not str(p).startswith(str(BUILD))]
    assert written == [], written


def test_the_scan_sees_a_file_a_sandboxed_tool_left():
    """The scan above is a checker too: a file the sandbox's user leaves in /tmp, and a new file
    in the repository, are found (and removed again)."""
    t0 = time.time() - 1
    probes = [Path("/tmp") / f"anabist-scan-probe-{os.getpid()}", ROOT / f"anabist-scan-probe-{os.getpid()}"]
    try:
        for p in probes:
            p.write_text("x")
        if os.geteuid() == 0:
            os.chown(probes[0], sandbox.NOBODY, sandbox.NOBODY)
        found = _written_since(t0)
        assert probes[1] in found and (os.geteuid() != 0 or probes[0] in found)
    finally:
        for p in probes:
            p.unlink(missing_ok=True)


def test_student_designs_are_refused_where_the_sandbox_cannot_start(tmp_path):
    env = dict(os.environ, ANABIST_BWRAP=str(tmp_path / "no-bwrap"))
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", "01", "-q", "--design",
                        str(lab.find("01").folder / "reference")], cwd=ROOT, capture_output=True, text=True,
                       env=env, timeout=300)
    refused = [ln for ln in p.stdout.splitlines() if ln.startswith("  refused: ")]
    assert p.returncode == 1 and len(refused) == 1 and "the sandbox cannot start" in refused[0]
    # the reference may still be graded without it: the runners fall back to a plain run
    code = ("import os, sys; sys.path.insert(0, %r); from anabist import sandbox; "
            "print(sandbox.command(['true'], %r))") % (str(ROOT), str(tmp_path))
    q = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True)
    assert q.stdout.strip() == "['true']"


def test_expressions_are_numbers_and_parameters_only(tmp_path):
    assert rules.evaluate("{max(0.42, wdn/128)}", {"wdn": 16}) == pytest.approx(0.42)
    assert rules.evaluate("62.5u", {}) == pytest.approx(62.5e-6)
    assert rules.evaluate("{2^3 + 1meg}", {}) == pytest.approx(1e6 + 8)
    for bad in ("().__class__", "__import__('os')", "open('/etc/passwd')", "[1][0]", "x if 1 else 2",
                "10**10**10", "1/0", "nan", "lambda: 1"):
        with pytest.raises(rules.NotANumber):
            rules.evaluate(bad, {})
    # the LVS netlist's numbers come from the same evaluator, not from Python's eval
    net = tmp_path / "d.spice"
    net.write_text('.param w=1\n.subckt d a b\nXR1 a b b sky130_fd_pr__res_high_po_0p35 L={__import__("os")}\n.ends d\n')
    with pytest.raises(AnabistError, match="cannot evaluate"):
        lab.numeric(net, tmp_path / "n.spice")


def test_a_reason_several_rows_share_is_printed_once():
    from anabist import spec
    rows = [spec.Row(f"b.r{i}", "1", "b", f"r{i}", "", "", 1.0, "x", "max", "any", "") for i in range(3)]
    why = "labs/x/design/net.spice: the bench produced no figure (ngspice exit 1)"
    text = spec.check(rows, [spec.Measurement(r.id, None, "tt", detail=why) for r in rows], "t").text()
    assert text.count(why) == 1 and text.count("see [1]") == 3 and f"[1] {why}" in text
