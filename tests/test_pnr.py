"""Place and route of Lab 3's SAR logic (anabist.pnr): OpenROAD-flow-scripts routes the very
cells Yosys mapped and the benches simulate; Magic's full DRC finds nothing; the routed
block, its cells extracted as transistors from the kit's layouts, matches the simulated
netlist in netgen; and a planted change of the netlist (one cell swapped) is caught."""

import runpy

import pytest

from anabist import BUILD, ROOT, layout, pnr

LOGIC = ROOT / "labs" / "03_sar_adc" / "logic"
PORTS = {**{f"c[{k}]": f"c{k}" for k in range(8)}, "VDD": "dvdd", "VSS": "dvss",
         **{p: p for p in ("clk", "rstn", "cmp", "smp", "eoc")}}


@pytest.fixture(scope="module")
def routed():
    work = BUILD / "tests" / "pnr"
    build = runpy.run_path(str(LOGIC / "build.py"), run_name="anabist_logic_build")
    build["synthesize"](work / "yosys")
    gds = pnr.route(work / "yosys" / "sar_logic_mapped.v", "sar_logic", 100.0, work / "route")
    mag = work / "magic"
    pnr.read_gds(gds, "sar_logic", mag)
    return work, layout.signoff("sar_logic", mag)


def test_routed_logic_is_drc_clean(routed):
    _, s = routed
    assert s.drc_count == 0, s.drc_why
    assert 10 < s.width < 60 and 10 < s.height < 60


def test_routed_logic_is_the_simulated_netlist(routed):
    work, s = routed
    sch = pnr.cells_schematic(LOGIC / "sar_logic.spice", "sar_logic", "sar_logic", PORTS, work / "lvs_schematic.spice")
    res = layout.lvs(s.lvs_netlist, "sar_logic", sch, "sar_logic", work / "magic")
    assert res.clean, res.summary


def test_a_changed_cell_is_caught(routed, tmp_path):
    work, s = routed
    wrong = tmp_path / "sar_logic.spice"
    text = (LOGIC / "sar_logic.spice").read_text()
    assert "sky130_fd_sc_hd__nor2b_1" in text
    wrong.write_text(text.replace("sky130_fd_sc_hd__nor2b_1", "sky130_fd_sc_hd__nor2b_2", 1))
    sch = pnr.cells_schematic(wrong, "sar_logic", "sar_logic", PORTS, tmp_path / "lvs_schematic.spice")
    res = layout.lvs(s.lvs_netlist, "sar_logic", sch, "sar_logic", tmp_path)
    assert not res.clean
