"""The anabist core: rendering, running, parsing, one-line errors, seeds, spec table, layout."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anabist import AnabistError, ROOT, corners, layout, lab, pdk, sim, spec
from anabist.drawing import Tcl
from anabist.faults import Fault, append_tcl, edit, scale_param
from conftest import CASES

DECKS = CASES / "decks"


def deck(name, corner=corners.TYPICAL, timeout=120, expects=(), **kw):
    return sim.Deck(name, sim.render(DECKS / f"{name}.spice.j2", corner=corner, **kw),
                    source=f"tests/cases/decks/{name}.spice.j2", timeout=timeout, expects=expects)


# ---------------------------------------------------------------- rendering
def test_render_header_has_kit_corner_and_supply():
    text = sim.render(DECKS / "divider.spice.j2", corner=corners.SLOW, vin=1, r1=1e3, r2=3e3)
    assert "\n".join(pdk.lib_section("ss")) in text and ".lib " not in text
    assert ".temp 125" in text and ".param vdd=1.62" in text


def test_render_names_missing_parameter_in_one_line():
    with pytest.raises(AnabistError) as e:
        sim.render(DECKS / "divider.spice.j2", corner=corners.TYPICAL, vin=1, r1=1e3)
    msg = str(e.value)
    assert "divider.spice.j2" in msg and "r2" in msg and "\n" not in msg


def test_monte_carlo_corner_uses_mismatch_section():
    assert corners.MC.section == "tt_mm"
    assert corners.SHORT == (corners.TYPICAL, corners.SLOW, corners.FAST)
    assert len(corners.full()) == 45 and corners.full()[0] == corners.TYPICAL


# ---------------------------------------------------------------- parsing
def test_parse_values_reads_scalars_vectors_and_failed_samples():
    log = 'noise\n@@ a 1.5\n"@@ v 0 1 2"\n@@ a \n@@ a 2e-3\nError: foo\n'
    v = sim.parse_values(log)
    assert v["a"][0] == 1.5 and math.isnan(v["a"][1]) and v["a"][2] == 2e-3
    assert list(v["v"][0]) == [0, 1, 2]


# ---------------------------------------------------------------- running and errors
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    decks = [deck("divider", vin=1, r1=1e3, r2=3e3, expects=("vb",)),
             deck("nonconverging", expects=("vend",)),
             deck("missing_subckt", expects=("va",)),
             deck("missing_pin", expects=("va",)),
             deck("syntax_error", expects=("va",)),
             deck("slow", timeout=4, expects=("done",)),
             deck("mismatch_mc", corner=corners.MC, seeds=[1, 2, 1], expects=("dvt",))]
    return {r.deck.name: r for r in sim.run(decks, tmp_path_factory.mktemp("runs"), quiet=True)}


def test_run_reads_echoed_figures(runs):
    r = runs["divider"]
    assert r.ok and r.get("vb") == pytest.approx(0.75)
    assert list(r.values["trio"][0]) == [0, 1, 2]


@pytest.mark.parametrize("name, words", [
    ("nonconverging", "did not converge"),
    ("missing_subckt", "missing subckt 'nosuch_amp'"),
    ("missing_pin", "too few pins for subckt divider"),
    ("syntax_error", "syntax error at 'r1 a 0 1k 3k 2x'"),
    ("slow", "timed out after 4 s"),
])
def test_failures_are_one_line_naming_deck_and_cause(runs, name, words):
    r = runs[name]
    assert not r.ok
    assert r.error.startswith(f"tests/cases/decks/{name}.spice.j2: ")
    assert words in r.error and "\n" not in r.error


def test_missing_kit_is_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(AnabistError) as e:
        sim.run([sim.Deck("x", "* empty\n.end\n")], tmp_path, quiet=True)
    assert "PDK_ROOT" in str(e.value) and "sky130A" in str(e.value) and "\n" not in str(e.value)


def test_missing_tool_is_one_line(monkeypatch):
    pdk.tool_version.cache_clear()
    monkeypatch.setenv("PATH", "/nonexistent")
    try:
        with pytest.raises(AnabistError, match="ngspice is not on PATH"):
            pdk.tool_version("ngspice")
    finally:
        pdk.tool_version.cache_clear()


def test_fixed_seed_repeats_exactly(runs, tmp_path, monkeypatch):
    dvt = runs["mismatch_mc"].samples("dvt")
    assert dvt[0] == dvt[2] and dvt[0] != dvt[1]          # same seed, same draw
    monkeypatch.setenv("ANABIST_SIM_CACHE", "0")          # really run it again
    again = sim.run([deck("mismatch_mc", corner=corners.MC, seeds=[1, 2, 1])], tmp_path, quiet=True)[0]
    assert np.array_equal(again.samples("dvt"), dvt)        # and across processes
    assert np.all(np.abs(dvt) < 0.1) and np.all(dvt != 0)   # mismatch is drawn, and plausible


def test_session_cache_copies_a_deck_only_when_text_and_includes_are_the_same(tmp_path, monkeypatch):
    monkeypatch.setenv("ANABIST_SIM_CACHE", "1")
    runs_ = []
    real = sim.sandbox.run
    monkeypatch.setattr(sim.sandbox, "run", lambda *a, **k: runs_.append(1) or real(*a, **k))
    inc = tmp_path / "r2.spice"

    def once(r2, tag):
        inc.write_text(f".param r2val={r2}\n")
        text = deck("divider", vin=1, r1=1e3, r2="{r2val}").text.replace(
            "V1 a 0", f'.include "{inc}"\nV1 a 0')
        return sim.run([sim.Deck("div", text, expects=("vb",))], tmp_path / tag, quiet=True)[0]

    a = once(3e3, "a")
    b = once(3e3, "b")                                  # same text, same include: copied
    c = once(1e3, "c")                                  # the include changed: run
    assert len(runs_) == 2 and a.get("vb") == b.get("vb") == pytest.approx(0.75) and c.get("vb") == pytest.approx(0.5)
    assert (tmp_path / "b" / "div" / "ngspice.log").is_file()


# ---------------------------------------------------------------- spec checking
def test_check_reports_worst_case_and_margin():
    rows = [spec.Row("x.gain", "1", "x", "gain", "", "", 15, "dB", "min", "any", ""),
            spec.Row("x.nf", "1", "x", "NF", "", "3", 3, "dB", "max", "any", ""),
            spec.Row("x.p", "1", "x", "P", "", "", math.nan, "mW", "note", "any", "")]
    ms = [spec.Measurement("x.gain", 18, "tt"), spec.Measurement("x.gain", 16.5, "ss"),
          spec.Measurement("x.nf", 2.0, "tt"), spec.Measurement("x.nf", None, "ff", detail="deck.spice: did not converge"),
          spec.Measurement("x.p", 9.0, "tt")]
    rep = spec.check(rows, ms, "t")
    g, nf, p = rep.verdicts
    assert g.passed and g.worst.corner == "ss" and g.row.margin(g.worst.value) == pytest.approx(1.5)
    assert not nf.passed and "did not converge" in rep.text()
    assert p.status == "noted" and not rep.passed
    assert "| x.nf | NF |" in rep.markdown()


def test_unknown_row_is_an_error():
    with pytest.raises(AnabistError):
        spec.check([], [spec.Measurement("nope", 1.0)])


# ---------------------------------------------------------------- design parameters and faults
def test_read_params_and_unset_value(tmp_path):
    p = tmp_path / "d.spice"
    p.write_text(".param w1=2.5 l1=0.15u c=40f\n.param r1=?\n")
    with pytest.raises(AnabistError, match="parameter 'r1' is not set"):
        lab.read_params(p)
    # ngspice strips a '$' comment from its own line before it joins the '+' line (checked
    # with ngspice 45: r2 is defined)
    p.write_text(".param w1=2.5 l1=0.15u c=40f $ comment\n+ r2=1k\n")
    assert lab.read_params(p) == pytest.approx({"w1": 2.5, "l1": 0.15e-6, "c": 40e-15, "r2": 1e3})


def test_fault_edits_fail_loudly_when_out_of_date(tmp_path):
    p = tmp_path / "d.spice"
    p.write_text(".param c1=40\n")
    scale_param(p, "c1", 0.5)
    assert ".param c1=20" in p.read_text()
    with pytest.raises(AnabistError, match="out of date"):
        edit(p, "c9=1", "c9=2")


# ---------------------------------------------------------------- layout: Magic and netgen
PROBE_PINS = ["G", "VSS", "VDD", "OUT", "D", "VSUB"]


def signoff(tmp_path, body):
    layout.build(body, "probe", tmp_path)
    return layout.signoff("probe", tmp_path)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return signoff(tmp_path_factory.mktemp("probe"), (CASES / "layout" / "probe.tcl").read_text())


def test_probe_is_drc_clean_lvs_clean_and_sized(probe):
    assert probe.drc_count == 0
    assert probe.width == pytest.approx(19.935, abs=0.01) and probe.height == pytest.approx(13.86, abs=0.01)
    res = layout.lvs(probe.lvs_netlist, "probe", CASES / "layout" / "probe.spice", "probe", probe.lvs_netlist.parent)
    assert res.clean, res.summary
    rc = probe.pex_rc.read_text()
    assert "res_high_po_0p35" in rc and rc.count("\nR") > 10   # R+C extraction really has R


def test_wrapped_extraction_keeps_schematic_pin_order(probe, tmp_path):
    out = layout.wrap(probe.pex_c, "probe", PROBE_PINS[::-1], tmp_path / "w.spice")
    assert layout.subckt_pins(out.read_text(), "probe") == PROBE_PINS[::-1]
    with pytest.raises(AnabistError, match="layout has no pin"):
        layout.wrap(probe.pex_c, "probe", PROBE_PINS + ["EXTRA"], tmp_path / "w2.spice")


def test_planted_spacing_cut_fails_drc(tmp_path):
    body = append_tcl("pb metal1 -0.905 -2.3 0.905 -2.2")((CASES / "layout" / "probe.tcl").read_text())
    s = signoff(tmp_path, body)                 # a bar 0.1 um under the VSS bar: met1.2
    assert s.drc_count > 0 and any("met1.2" in w for w in s.drc_why)


def test_lvs_reports_property_and_topology_errors(probe, tmp_path):
    sch = (CASES / "layout" / "probe.spice").read_text()
    wrong_w = tmp_path / "w.spice"
    wrong_w.write_text(sch.replace("W=4 nf=2", "W=3 nf=2"))
    res = layout.lvs(probe.lvs_netlist, "probe", wrong_w, "probe", tmp_path)
    assert not res.clean and "property errors" in res.summary and "w layout 4" in res.summary
    wrong_net = tmp_path / "n.spice"
    wrong_net.write_text(sch.replace("XR1 VDD D VSUB", "XR1 VDD G VSUB"))
    res = layout.lvs(probe.lvs_netlist, "probe", wrong_net, "probe", tmp_path)
    assert not res.clean and "do not match" in res.summary


def _rings(with_devices: bool) -> str:
    """A p-tap ring (ground) and an n-well ring (supply), a grounded metal3 shield over the first,
    and optionally an nfet and a pfet inside them, with nothing else wired."""
    t = Tcl()
    if with_devices:
        t.device("XMN", "sky130_fd_pr__nfet_01v8", 0.0, 0.0, w=2.0, l=0.15, nf=2, guard=0)
        t.device("XMP", "sky130_fd_pr__pfet_01v8", 8.0, 0.0, w=2.0, l=0.15, nf=2, guard=0)
    p = t.guard_ring("p", -2.0, -2.0, 2.0, 2.0)
    n = t.guard_ring("n", 6.0, -2.2, 10.0, 2.2)
    t.shield("metal3", -2.41, -2.41, 2.41, 2.41, ground=[(p["x_left"], 0.0)])
    t.pin("vss", "metal1", p["x_left"] - 0.1, -1.0, p["x_left"] + 0.1, -0.8, 1)
    t.pin("vdd", "metal1", n["x_right"] - 0.1, -0.1, n["x_right"] + 0.1, 0.1, 2)
    return t.text("rings")


def test_guard_rings_and_shield_are_drc_clean_and_tie_the_bodies(tmp_path):
    layout.build(_rings(False), "rings", tmp_path)
    s = layout.signoff("rings", tmp_path)
    assert s.drc_count == 0, s.drc_why
    d = tmp_path / "with_devices"
    layout.build(_rings(True), "rings", d)
    net = layout.signoff("rings", d).lvs_netlist.read_text()
    # the nfet's body is the substrate the p-tap ring ties to vss; the pfet's is the ring's n-well
    assert re.search(r"^XXMN vss sky130_fd_pr__nfet_01v8", net, re.M), net
    assert re.search(r"^XXMP vdd sky130_fd_pr__pfet_01v8", net, re.M), net
    with pytest.raises(ValueError):
        Tcl().guard_ring("x", 0, 0, 1, 1)


# ---------------------------------------------------------------- command line
def test_cli_layout_check_of_a_lab_without_checks_is_one_line():
    p = subprocess.run([sys.executable, "-m", "anabist", "layout-check", "01"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.strip() == ("anabist: 01_current_generator has no layout checks "
                                                      "(its checker lists no LAYOUT_CHECKS)")


def test_cli_unknown_lab_is_one_line():
    p = subprocess.run([sys.executable, "-m", "anabist", "grade", "99"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert p.stderr.startswith("anabist: no lab '99'") and p.stderr.count("\n") == 1


def test_release_table_splits_schematic_and_post_layout_worst():
    rows = [spec.Row("x.gain", "1", "x", "gain", "", "15", 15, "dB", "min", "any", ""),
            spec.Row("y.nf", "2", "y", "NF", "", "", 3, "dB", "max", "any", "")]
    ms = [spec.Measurement("x.gain", 18, "tt"), spec.Measurement("x.gain", 16.5, "ss"),
          spec.Measurement("x.gain", 17, "mc(30)"), spec.Measurement("x.gain", 15.5, "ss", "pex_rc"),
          spec.Measurement("y.nf", 2.0, "tt")]
    text = spec.release_table([spec.check(rows, ms, "t")], "1")
    line = next(ln for ln in text.splitlines() if ln.startswith("| x.gain"))
    assert "| 15 | >= 15 | dB | 16.5 (ss) | 15.5 (ss) | pass |" in line
    assert "y.nf" not in text                          # another release's row
    doc = "a\n<!-- t:begin -->\nold\n<!-- t:end -->\nb\n"
    assert spec.replace_between(doc, "t", "new") == "a\n<!-- t:begin -->\nnew\n<!-- t:end -->\nb\n"
    with pytest.raises(AnabistError):
        spec.replace_between("no markers", "t", "x")


def test_extracted_capacitors_are_written_in_one_order():
    """Magic's hash order of coupling capacitors is undone: a shuffled extraction gives the
    same netlist, and no capacitor leaves its subckt."""
    a = (".subckt top a b\nC0 b a 1f\nR0 a a.n0 2\nC1 a vss 3f $ **FLOATING\nC2 vss b 2f\nX1 a b sub\n.ends\n"
         ".subckt sub p q\nC0 q p 5f\n.ends\n")
    b = (".subckt top a b\nC0 vss b 2f\nR0 a a.n0 2\nC1 a b 1f\nC2 a vss 3f $ **FLOATING\nX1 a b sub\n.ends\n"
         ".subckt sub p q\nC0 p q 5f\n.ends\n")
    ca, cb = layout.canonical_caps(a), layout.canonical_caps(b)
    assert ca == cb
    assert ca.splitlines()[1:4] == ["Cx0 a b 1f", "R0 a a.n0 2", "Cx1 a vss 3f $ **FLOATING"]
    assert ca.splitlines()[8] == "Cx3 p q 5f"
