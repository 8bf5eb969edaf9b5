"""The one list of figures not yet met (python -m anabist open) and release refusal."""

import math
import re
import subprocess
import sys

import pytest

from anabist import AnabistError, ROOT, lab, spec, status


def row(rid, bound="max", limit=1.0, brief="", asks="any", release="2", block="b"):
    return spec.Row(rid, release, block, rid, "", brief, limit if bound != "note" else math.nan, "x", bound, asks, "")


def report(rows, ms):
    return spec.check(rows, ms, "t")


def test_open_rows_names_each_kind_of_gap():
    rows = [row("b.ok"), row("b.fail"), row("b.none"), row("b.area", asks="layout"),
            row("b.relaxed", limit=2.0, brief="1"), row("b.note", bound="note"),
            row("b.est", asks="any"), row("c.new", block="c", release="4")]
    ms = [spec.Measurement("b.ok", 0.5, "tt"), spec.Measurement("b.fail", 0.5, "tt"),
          spec.Measurement("b.fail", 1.5, "ss"), spec.Measurement("b.area", 0.1, "estimate", "estimate"),
          spec.Measurement("b.relaxed", 1.5, "ff"), spec.Measurement("b.note", 3.0, "tt"),
          spec.Measurement("b.est", 0.1, "estimate", "estimate")]
    table = {r.id: r for r in rows}
    got = {o.row.id: o.why for o in status.open_rows(table, {"b": report(rows[:-1], ms)})}
    assert set(got) == {"b.fail", "b.none", "b.area", "b.relaxed", "b.est", "c.new"}
    assert got["b.fail"].startswith("failing: worst 1.5 x at ss")
    assert got["b.none"].startswith("not measured yet")
    assert got["b.area"] == "measured only as estimate; the row asks for the layout"
    assert got["b.relaxed"].startswith("brief figure 1 x unmet: worst 1.5 at ff")
    assert got["c.new"] == "not measured yet: no lab grades block c"
    # a lab not graded since it changed is listed, row by row, not silently passed
    got = {o.row.id: o.why for o in status.open_rows(table, {"b": None})}
    assert set(got) == set(table) and got["b.ok"].startswith("not graded since")


def test_table_asks_layout_for_area_drc_and_lvs():
    for r in spec.load().values():
        assert r.asks == ("layout" if r.id.endswith((".area", ".drc", ".lvs")) else "any"), r.id


@pytest.fixture(scope="module")
def graded_all(reference):
    return {lab_.block: reference(lab_)[0] for lab_ in lab.all_labs()}


def test_open_list_of_the_landed_labs(graded_all):
    opened = {o.row.id: o for o in status.open_rows(spec.load(), graded_all)}
    # Lab 4 grades block self_test: st.gain_err is measured and meets the brief's 1 dB
    assert "st.gain_err" not in opened
    assert "adc.area" in opened and "estimate" in opened["adc.area"].why
    # every other row of a landed lab passes in the short form
    assert set(opened) == {"adc.area"}, opened


def test_cli_prints_the_list_from_this_runs_grades(graded_all):
    p = subprocess.run([sys.executable, "-m", "anabist", "open", "--stored"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0 and "Traceback" not in p.stderr
    lines = p.stdout.splitlines()
    assert lines[0].startswith("open: 1 row(s)")
    assert re.match(r"\s+adc\.area\s+release 2\s+measured only as estimate", lines[1])


def test_release_is_refused_while_a_row_is_open_and_cut_when_none(graded_all, tmp_path):
    with pytest.raises(AnabistError) as e:
        status.release(2, grade_missing=False, tag=False, readme=tmp_path / "README.md")
    assert "adc.area" in str(e.value) and "st.gain_err" not in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(AnabistError) as e:
        status.release(4, grade_missing=False, tag=False, readme=tmp_path / "README.md")
    assert "st.gain_err" not in str(e.value) and "adc.area" in str(e.value)
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    status.release(1, grade_missing=False, tag=False, readme=readme)
    text = readme.read_text()
    assert "<!-- release-1:begin -->" in text and "| cg.ratio_err | im/itest error | 7 | <= 7 |" in text


def test_nothing_is_skipped():
    """No pytest skip or xfail stands in for the open list."""
    for path in (ROOT / "tests").glob("*.py"):
        text = path.read_text()
        assert not re.search(r"pytest\.(skip|xfail|importorskip)|mark\.(skip|skipif|xfail)", text), path.name
