"""The specification table: brief rows kept with their figures, the Release 1 milestone's fixed
limits, and the hand analysis that regenerates byte for byte."""

import re
import shutil
import subprocess
import sys

import pytest

from anabist import ROOT, spec

BRIEF_ROWS = {  # id: the brief's figure; a brief row is never removed and its figure never changes
    "cg.ratio_err": "7", "cg.zout": "1", "cg.area": "0.002",
    "pd.range": "20", "pd.fit_err": "1",
    "adc.dnl": "0.5", "adc.inl": "1", "adc.enob": "7.3", "adc.bounce": "1", "adc.psrr": "40",
    "adc.idd": "100", "adc.area": "0.03",
    "st.gain_err": "1",
}


def test_table_has_every_brief_row_with_its_figure():
    table = spec.load()
    for rid, brief in BRIEF_ROWS.items():
        assert rid in table, f"brief row {rid} removed"
        assert table[rid].brief == brief, f"{rid}: brief figure changed"
    assert "3.5 %" in table["st.gain_err"].condition        # thesis figure, printed beside
    with open(spec.TABLE) as f:
        assert f.readline().strip() == ",".join(spec.COLUMNS)


def test_every_row_has_a_milestone_status():
    pinned = {ln.split(",")[0] for ln in spec.LOCK.read_text().splitlines()
              if ln and not ln.startswith(("#", "sha256 "))}
    table = spec.load()
    assert set(BRIEF_ROWS) <= pinned
    for row in table.values():
        if row.id in pinned:         # fixed by the milestone: confirmed, or revised with a reason
            assert row.reason.split(":")[0] in ("confirmed", "revised"), row.id
            if row.reason.startswith("revised"):
                assert len(row.reason) > 40, f"{row.id}: a revision needs its reason"
        else:                        # a later release's own row
            assert row.reason.startswith("added"), row.id


def test_readme_release_1_table_is_filled_from_measurements():
    text = (ROOT / "README.md").read_text()
    body = text.split("<!-- release-1:begin -->")[1].split("<!-- release-1:end -->")[0]
    cells_of = lambda ln: [c.strip() for c in re.split(r"(?<!\\)\|", ln)[1:-1]]   # noqa: E731 ('\|' is text)
    rows = {cells_of(ln)[0]: cells_of(ln) for ln in body.splitlines() if ln.startswith("| ") and "---" not in ln}
    table = spec.load()
    want = {r.id for r in table.values() if r.release == "1" and r.block in ("current_generator", "power_detector")}
    assert want <= set(rows), want - set(rows)
    for rid in want:
        cells = rows[rid]
        assert cells[2] == (table[rid].brief or "-") and cells[-1] in ("pass", "noted"), rows[rid]


def test_table_limits_are_fixed():
    assert spec.check_lock(spec.load()) == []


def test_editing_a_limit_in_a_copy_is_caught(tmp_path):
    copy = tmp_path / "table.csv"
    text = spec.TABLE.read_text()
    copy.write_text(text.replace("cg.zout,1,current_generator,|Zout|,", "cg.zout,1,current_generator,|Zout|,", 1))
    assert spec.check_lock(spec.load(copy)) == []                  # the copy itself is fine
    lines = text.splitlines()
    i = next(n for n, ln in enumerate(lines) if ln.startswith("cg.zout,"))
    row = spec.load()["cg.zout"]
    lines[i] = lines[i].replace(f",{row.brief},1,kOhm,", f",{row.brief},0.8,kOhm,")
    copy.write_text("\n".join(lines) + "\n")
    problems = spec.check_lock(spec.load(copy))
    assert any(p.startswith("cg.zout: fixed at min 1.0 kOhm") for p in problems), problems


def test_editing_the_lock_is_caught(tmp_path):
    lock = tmp_path / "table.lock"
    lock.write_text(spec.LOCK.read_text().replace("cg.zout,min,1.0,kOhm", "cg.zout,min,0.8,kOhm"))
    assert any("edited by hand" in p for p in spec.check_lock(spec.load(), lock))


def test_hand_analysis_regenerates_byte_for_byte():
    p = subprocess.run([sys.executable, "-m", "anabist", "hand-analysis", "--check"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
