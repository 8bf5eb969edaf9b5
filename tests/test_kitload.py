"""Loading the kit without `.lib`: the common header writes out the section's own lines.

For every section of sky130.lib.spice the project uses, a small deck (nfet_01v8, pfet_01v8,
res_high_po, cap_mim_m3_1 and a sky130_fd_sc_hd inverter, whose pfet is pfet_01v8_hvt) gives
the same operating point with the new header as with `.lib`, to the last of 15 printed
digits; under the `_mm` sections a fixed-seed loop repeats the `.lib` mismatch draws.
"""

import re

import pytest

from anabist import AnabistError, BUILD, corners, pdk, sim
from conftest import CASES

BENCH = CASES / "decks" / "kitload.spice.j2"
SEEDS = [1, 2, 3]


def _section_corner(section: str) -> corners.Corner:
    process, _, mm = section.partition("_")
    return corners.Corner(process, 1.8, 27, mismatch=bool(mm))


def test_project_corners_use_only_the_checked_sections():
    used = {c.section for c in corners.full()} | {corners.MC.section} \
        | {corners.Corner(c.process, c.vdd, c.temp, True).section for c in corners.full()}
    assert used == set(pdk.SECTIONS)


@pytest.fixture(scope="module")
def pairs():
    decks = []
    for section in pdk.SECTIONS:
        corner = _section_corner(section)
        seeds = SEEDS if corner.mismatch else []
        for load in ("lib", "sections"):
            text = sim.render(BENCH, corner=corner, cells=str(pdk.stdcell_spice()), seeds=seeds, kit_load=load)
            decks.append(sim.Deck(f"{section}-{load}", text, source=str(BENCH), expects=("idn",), timeout=300))
    results = {r.deck.name: r for r in sim.run(decks, BUILD / "tests" / "kitload", quiet=True)}
    return results


def _printed(res: sim.Result) -> list[str]:
    log = (res.dir / "ngspice.log").read_text()
    return re.findall(r"^(\w+ = \S+)$", log, re.M)


@pytest.mark.parametrize("section", pdk.SECTIONS)
def test_header_and_lib_give_the_same_figures(pairs, section):
    lib, new = pairs[f"{section}-lib"], pairs[f"{section}-sections"]
    assert lib.ok and new.ok, (lib.error, new.error)
    assert f'.lib "{pdk.lib_path()}" {section}' in lib.deck.text
    assert ".lib " not in new.deck.text and '.include "' in new.deck.text
    a, b = _printed(lib), _printed(new)
    n = 8 * (len(SEEDS) if section.endswith("_mm") else 1)
    assert len(a) == n and a == b
    if section.endswith("_mm"):   # the seeds do draw: three different nfet thresholds
        assert len(set(lib.samples("idn"))) == len(SEEDS)


def test_header_is_read_from_the_kit_at_run_time():
    lines = pdk.lib_section("ss_mm")
    assert any(ln.startswith(".param MC_MM_SWITCH=1") for ln in lines)
    assert all(ln.startswith((".param", '.include "/')) for ln in lines)
    assert any("parameters_fet_ss.spice" in ln for ln in lines)


def test_kit_without_the_section_is_one_line(tmp_path, monkeypatch):
    fake = tmp_path / "sky130.lib.spice"
    fake.write_text(pdk.lib_path().read_text().replace(".lib ff_mm", ".lib ff_xx"))
    monkeypatch.setattr(pdk, "lib_path", lambda: fake)
    pdk.lib_section.cache_clear()
    try:
        with pytest.raises(AnabistError) as e:
            pdk.lib_section("ff_mm")
        msg = str(e.value)
        assert "no section 'ff_mm'" in msg and str(fake) in msg and "\n" not in msg
    finally:
        pdk.lib_section.cache_clear()


def test_comparison_sees_a_wrong_section(pairs):
    """A header that loaded another corner's section would differ: ss and ff print other figures."""
    assert _printed(pairs["ss-sections"]) != _printed(pairs["ff-lib"])
    assert _printed(pairs["tt_mm-sections"])[:8] != _printed(pairs["tt-lib"])
