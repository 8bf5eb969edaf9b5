"""Place and route a small standard-cell block with OpenROAD-flow-scripts, check it with Magic
and netgen.

The flow (``$FLOW_HOME``, platform sky130hd) starts from the Yosys-mapped netlist the benches
simulate (``SYNTH_NETLIST_FILES``: no synthesis of its own) and runs in a folder under
build/ inside the sandbox; nothing it writes is committed. So that the routed block is the
simulated one, cell for cell, the flow is asked not to change the netlist: no port buffers,
no timing repair, no gate cloning or pin swaps, fill cells only (no decap), and a virtual
clock (no clock tree: the block's clock net stays as synthesized). LVS then proves it: the
routed GDS is read into Magic, its standard cells extracted as transistors from the kit's
own layouts, and netgen compares them with the simulated netlist over the kit's cell
netlists. (The flow's own ``make lvs`` fails as installed; this is the LVS.)
"""

from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from . import AnabistError
from . import layout, pdk, sandbox

KEEP_NETLIST = {
    "DONT_BUFFER_PORTS": "1", "SKIP_CTS_REPAIR_TIMING": "1", "SKIP_INCREMENTAL_REPAIR": "1",
    "SKIP_LAST_GASP": "1", "SKIP_GATE_CLONING": "1", "SKIP_PIN_SWAP": "1", "SKIP_VT_SWAP": "1",
    "HOLD_SLACK_MARGIN": "-1000", "SETUP_SLACK_MARGIN": "-1000", "TNS_END_PERCENT": "0",
    "FILL_CELLS": "sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 "
                  "sky130_fd_sc_hd__fill_8",
}


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise AnabistError("OpenROAD-flow-scripts not found: set FLOW_HOME to its flow folder "
                           "(the one holding its Makefile)")
    return Path(home)


def route(netlist: Path, top: str, period_ns: float, workdir: Path, utilization: int = 40,
          density: float = 0.6, seed: int = 1, timeout: float = 1800) -> Path:
    """Place and route ``top`` of the mapped Verilog ``netlist``; the final GDS (merged with the
    kit's cell layouts). ``period_ns`` sets the virtual clock the I/O delays refer to."""
    home = flow_home()
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    shutil.copy(netlist, workdir / "netlist.v")
    (workdir / "constraint.sdc").write_text(
        f"current_design {top}\n"
        "# a virtual clock: the clock net stays as synthesized (no clock tree, no buffers)\n"
        f"create_clock -name vclk -period {period_ns}\n"
        f"set_input_delay {period_ns / 10:g} -clock vclk [all_inputs]\n"
        f"set_output_delay {period_ns / 10:g} -clock vclk [all_outputs]\n")
    cfg = {"DESIGN_NAME": top, "PLATFORM": "sky130hd", "SYNTH_NETLIST_FILES": str(workdir / "netlist.v"),
           "VERILOG_FILES": str(workdir / "netlist.v"), "SDC_FILE": str(workdir / "constraint.sdc"),
           "CORE_UTILIZATION": str(utilization), "PLACE_DENSITY": str(density), "OR_SEED": str(seed),
           "WORK_HOME": str(workdir / "flow"), **KEEP_NETLIST}
    (workdir / "config.mk").write_text("".join(f"export {k} = {v}\n" for k, v in cfg.items()))
    log = workdir / "flow.log"
    rc = sandbox.run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={workdir / 'config.mk'}",
                      "NUM_CORES=1"], workdir, log, sandbox.TOOL, timeout)
    gds = workdir / "flow" / "results" / "sky130hd" / top / "base" / "6_final.gds"
    if rc is None:
        raise AnabistError(f"{top}: the place-and-route flow timed out after {timeout:g} s (see {log})")
    if rc or not gds.is_file():
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if "rror" in ln][-1:]
        raise AnabistError(f"{top}: the place-and-route flow failed ({tail[0].strip() if tail else f'exit {rc}'}; "
                           f"see {log})")
    return gds


def read_gds(gds: Path, top: str, workdir: Path) -> Path:
    """Read a routed GDS into Magic and save its top cell (and the cells) as .mag in workdir."""
    layout.run_magic(f"gds read {gds}\nload {top}\nwriteall force\n", workdir, f"gds_{top}", who=top)
    mag = workdir / f"{top}.mag"
    if not mag.is_file():
        raise AnabistError(f"{top}: Magic found no cell {top} in {gds.name}")
    return mag


def cells_schematic(netlist: Path, subckt: str, top: str, ports: dict[str, str], out: Path) -> Path:
    """A netgen schematic for the routed block: the kit's cell netlists, the simulated netlist
    (its subckt renamed) and a top cell with the routed block's port names (``ports``: routed
    name -> simulated name, e.g. ``c[0]`` -> ``c0``, ``VDD`` -> ``dvdd``)."""
    text = netlist.read_text()
    inner = f"{subckt}__cells"
    text = re.sub(rf"^(\.subckt\s+){re.escape(subckt)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){re.escape(subckt)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    pins = layout.subckt_pins(text, inner)
    back = {v: k for k, v in ports.items()}
    missing = [p for p in pins if p not in back]
    if missing:
        raise AnabistError(f"{top}: no routed port for {', '.join(missing)}")
    body = out.with_suffix(".cells.spice")
    body.write_text(text)
    out.write_text(f'.include "{pdk.stdcell_spice()}"\n.include "{body}"\n'
                   f".subckt {top} {' '.join(back[p] for p in pins)}\n"
                   f"X0 {' '.join(back[p] for p in pins)} {inner}\n.ends {top}\n")
    return out
