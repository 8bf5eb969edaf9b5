"""The layout checks LVS cannot make (anabist.layout_check), on a small cell: an nfet pair whose
gates are the pins inp and inn, inside a p-tap ring tied to avss, under a grounded metal3
shield. Each check is shown to pass on the good cell and to reject a planted fault: one side
of the ring erased (the gap is named), the ring on another net, a shield with a hole, a
shield on the wrong net."""

import pytest

from anabist import layout
from anabist import layout_check as lc
from anabist.drawing import Tcl

ERASE_LEFT = "box -3.01um -1um -2.6um 1um\n" + "".join(f"erase {k}\n" for k in
                                                         ("psubdiff", "psubdiffcont", "locali", "viali", "metal1"))


def pair(ring_net="avss", shield=True, hole=False, extra=""):
    t = Tcl()
    for name, x in (("XM1", -1.0), ("XM2", 1.0)):
        t.device(name, "sky130_fd_pr__nfet_01v8", x, 0.0, w=2.0, l=0.15, nf=1, guard=0)
    r = t.guard_ring("p", -2.6, -2.2, 2.6, 2.2)
    t.pin("inp", "locali", -1.08, -1.36, -0.92, -1.2, 1)          # on each gate's contact
    t.pin("inn", "locali", 0.92, -1.36, 1.08, -1.2, 2)
    t.pin(ring_net, "metal1", r["x_right"] - 0.1, -0.1, r["x_right"] + 0.1, 0.1, 3)
    if ring_net != "avss":
        t.pin("avss", "metal1", 4.0, 3.0, 4.4, 3.4, 4)
    if shield:                  # a metal3 plate above the pair, down to the ring's strap
        pieces = [(-3.0, -0.5), (0.5, 3.0)] if hole else [(-3.0, 3.0)]
        for x1, x2 in pieces:
            t.shield("metal3", x1, 3.0, x2, 4.0)
        t.shield("metal3", r["x_right"] - 0.25, 0.75, r["x_right"] + 0.25, 3.0, ground=[(r["x_right"], 1.0)])
    return t.text("pair") + extra


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    out = {}
    for tag, body in (("good", pair()), ("open", pair(extra=ERASE_LEFT)), ("wrong_net", pair("avdd")),
                      ("hole", pair(hole=True))):
        d = tmp_path_factory.mktemp(tag)
        layout.build(body, "pair", d)
        out[tag] = (d, layout.signoff("pair", d).lvs_netlist.read_text())
    return out


def check_ring(cells, tag):
    d, net = cells[tag]
    return lc.ring(d, "pair", net, ("inp", "inn"), "p", "avss", "t.guard")


def test_devices_are_found_by_their_gate_nets(cells):
    _, net = cells["good"]
    got = {(x.instance, x.g, x.b) for x in lc.devices(net, "pair")}
    assert got == {("XM1", "inp", "avss"), ("XM2", "inn", "avss")}


def test_a_closed_ring_on_its_net_passes(cells):
    c = check_ring(cells, "good")
    assert c.ok and "closed" in c.text and "on avss" in c.text and "XM1, XM2" in c.text


def test_a_ring_with_a_side_erased_is_open_and_the_gap_is_named(cells):
    c = check_ring(cells, "open")
    assert not c.ok and "is open: gap at (" in c.text
    x, y = (float(v) for v in c.text.split("gap at (")[1].split(")")[0].split(","))
    assert -3.01 <= x <= -2.6 and -1 <= y <= 1                      # on the erased side


def test_a_ring_on_another_net_fails(cells):
    c = check_ring(cells, "wrong_net")
    assert not c.ok and "on net 'avdd', not avss" in c.text


def test_no_ring_at_all_fails(cells):
    d, net = cells["good"]
    c = lc.ring(d, "pair", net, ("inp", "inn"), "n", "avdd", "t.nwell")
    assert not c.ok and "no n-tap ring encloses" in c.text
    c = lc.ring(d, "pair", net, ("nosuchnet",), "p", "avss", "t.guard")
    assert not c.ok and "no device with its gate on nosuchnet" in c.text


def test_shield_covers_the_area_on_its_net(cells):
    d, _ = cells["good"]
    assert lc.shield(d, "pair", "metal3", (-2.5, 3.2, 2.5, 3.8), "avss", "t.shield").ok
    c = lc.shield(d, "pair", "metal3", (-2.5, 3.2, 2.5, 3.8), "avdd", "t.shield")
    assert not c.ok and "on net 'avss', not avdd" in c.text
    d, _ = cells["hole"]
    c = lc.shield(d, "pair", "metal3", (-2.5, 3.2, 2.5, 3.8), "avss", "t.shield")
    assert not c.ok and "no metal3 plate covers" in c.text


def test_enclosure_on_rectangles_alone():
    ring = [(0, 0, 10, 1), (0, 9, 10, 10), (0, 0, 1, 10), (9, 0, 10, 10)]
    assert lc.enclose(ring, (4, 4, 6, 6)).closed
    e = lc.enclose(ring[:3] + [(9, 0, 10, 4), (9, 5, 10, 10)], (4, 4, 6, 6))
    assert not e.closed and 9 <= e.gap[0] <= 10 and 4 <= e.gap[1] <= 5
    assert lc.enclose(ring, (20, 20, 21, 21)).ring is None


def test_dummies_close_every_row_and_column(tmp_path):
    """A small array from Lab 3's DAC layout script (3 x 3 active units in a ring of 16
    dummies) passes; with the left column's dummy MiMs erased it fails and says where."""
    import runpy
    from anabist import ROOT
    dac = runpy.run_path(str(ROOT / "labs" / "03_sar_adc" / "reference" / "layout.py"))["dac"]
    grid = [["b7", "b6", "b7"], ["b0", "b5", "bd"], ["b7", "b6", "b7"]]
    body = dac({"wu": 2.6}, grid=grid)
    for tag, extra in (("good", ""), ("no_left", "box -3um -5um 1.4um 20um\nerase mimcap\nerase mimcapcontact\n")):
        d = tmp_path / tag
        layout.build(body + extra, "sar_dac", d)
        s = layout.signoff("sar_dac", d)
        c = lc.dummies(d, "sar_dac", "top", "avss", "t.dummies")
        if tag == "good":
            assert s.drc_count == 0, s.drc_why
            assert c.ok and "9 units inside a ring of 16 dummies" in c.text, c.text
        else:
            assert not c.ok and c.text.startswith("no dummy left of the row"), c.text


def test_matched_row_in_its_ring_is_clean_and_merges_the_fingers(tmp_path):
    """Tcl.matched_row: a pfet pair interdigitated (D ABBA ABBA D) in an n-well ring: DRC 0,
    LVS against two W=16 devices and the W=8 dummy, and the ring check finds it closed."""
    t = Tcl()
    devs = {"A": dict(name="XM1", g="inp", d="xp", s="tail"), "B": dict(name="XM2", g="inn", d="xn", s="tail"),
            "D": dict(name="XMD", g="avdd", d="avdd", s="avdd")}
    r = t.matched_row("DABBAABBAD", devs, True, 4.0, 0.5, 0.0, 0.0)
    ring = t.guard_ring("n", r["left"] - 0.5, r["bottom"] - 0.5, r["right"] + 0.5, r["top"] + 0.5)
    for k, net in enumerate(["inp", "inn", "xp", "xn", "tail", "avdd"]):
        t.pin(net, "metal2", r["left"], r["y"][net] - 0.15, r["left"] + 0.3, r["y"][net] + 0.15, k + 1)
    t.hwire("metal2", r["right"], ring["x_right"], r["y"]["avdd"], 0.3)
    t.via(ring["x_right"], r["y"]["avdd"], 1, 2, "the rail to the ring")
    layout.build(t.text("row"), "row", tmp_path)
    s = layout.signoff("row", tmp_path)
    assert s.drc_count == 0, s.drc_why
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt row inp inn xp xn tail avdd\n"
                   "XM1 xp inp tail avdd sky130_fd_pr__pfet_01v8 W=16 L=0.5\n"
                   "XM2 xn inn tail avdd sky130_fd_pr__pfet_01v8 W=16 L=0.5\n"
                   "XMD avdd avdd avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5\n.ends row\n")
    assert layout.lvs(s.lvs_netlist, "row", sch, "row", tmp_path).clean
    c = lc.ring(tmp_path, "row", s.lvs_netlist.read_text(), ("inp", "inn"), "n", "avdd", "t")
    assert c.ok and "XM1_0" in c.text and "XM2_3" in c.text, c.text
