"""Kit and tool discovery: one clear line when something is missing."""

from __future__ import annotations

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import AnabistError

PDK_NAME = "sky130A"
NEEDS = {  # tool -> (version command, regex, required version prefix)
    "ngspice": (["ngspice", "-v"], r"ngspice-(\d+)", "45"),
    "magic": (["magic", "--version"], r"^(\d+\.\d+)", "8.3"),
    "netgen": (["netgen", "-batch", "quit"], r"Netgen (\d+\.\d+)", "1.5"),
    "yosys": (["yosys", "-V"], r"Yosys (\d+\.\d+)", "0."),      # maps the SAR logic (Lab 3)
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AnabistError("PDK_ROOT is not set: export PDK_ROOT=<folder that holds sky130A>")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise AnabistError(f"PDK_ROOT={root}: no {PDK_NAME}/libs.tech/combined/sky130.lib.spice there; "
                           "point PDK_ROOT at the folder that holds sky130A")
    return Path(root)


def kit() -> Path:
    return pdk_root() / PDK_NAME


def lib_path() -> Path:
    """The combined model library every deck includes with a corner section."""
    return kit() / "libs.tech" / "combined" / "sky130.lib.spice"


def spinit() -> Path:
    """The kit's spinit, copied as .spiceinit beside each deck (sets ngbehavior=hsa)."""
    return kit() / "libs.tech" / "combined" / "spinit"


def magicrc() -> Path:
    return kit() / "libs.tech" / "magic" / f"{PDK_NAME}.magicrc"


def netgen_setup() -> Path:
    return kit() / "libs.tech" / "netgen" / f"{PDK_NAME}_setup.tcl"


def stdcell_spice() -> Path:
    return kit() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


@functools.cache
def tool_version(tool: str) -> str:
    """Return the tool's version, or raise one line saying what is missing or wrong."""
    cmd, pattern, want = NEEDS[tool]
    if shutil.which(cmd[0]) is None:
        raise AnabistError(f"{tool} is not on PATH: install {tool} {want} (make setup checks this)")
    try:
        out = subprocess.run(cmd, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise AnabistError(f"{tool}: '{' '.join(cmd)}' did not answer within 60 s") from None
    m = re.search(pattern, out.stdout + out.stderr, re.M)
    if not m:
        raise AnabistError(f"{tool}: cannot read its version from '{' '.join(cmd)}'")
    if not m.group(1).startswith(want):
        raise AnabistError(f"{tool} {m.group(1)} found, {want} needed")
    return m.group(1)


def check(tools=tuple(NEEDS)) -> dict[str, str]:
    """Check the kit and the tools; return {name: version}."""
    found = {PDK_NAME: str(kit())}
    for t in tools:
        found[t] = tool_version(t)
    return found


def model_param(relpath: str, name: str, after: str | None = None) -> tuple[float, str]:
    """Nominal value of ``name`` as the kit's model file defines it, and where.

    ``relpath`` is below libs.tech/combined (e.g. ``continuous/models_global.spice``);
    ``after`` (a regex) starts the search at the first line matching it (e.g. the device's
    ``.subckt``). Statistical terms (``MC_PR_SWITCH*...``) are dropped, ``corner_factor`` is 0
    and the oxide ratios are 1: the nominal corner. Returns (value, "file:line") for citing.
    """
    path = kit() / "libs.tech" / "combined" / relpath
    if not path.is_file():
        raise AnabistError(f"{path}: model file missing from the kit")
    nominal = {"corner_factor": 0.0, "sw_func_tox_lv_ratio": 1.0, "sw_func_tox_hv_ratio": 1.0}
    started = after is None
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not started:
            started = re.search(after, line) is not None
            continue
        m = re.match(rf"^\s*(?:\.param|\+)\s+(?:.*\s)?{re.escape(name)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|[^\s;]+)"
                     rf"(.*)$", line)
        if not m:
            continue
        expr = m.group(1).strip("{}'")
        rest = m.group(2)
        if not m.group(1).startswith(("{", "'")) and re.match(r"\s*\+\s*\w*mc_factor", rest) is None:
            expr = m.group(1)
        try:
            value = float(eval(expr, {"__builtins__": {}}, nominal))  # noqa: S307
        except Exception:
            raise AnabistError(f"{path.name}:{n}: cannot read {name} from '{m.group(1)}'") from None
        return value, f"libs.tech/combined/{relpath}:{n}"
    raise AnabistError(f"{path.name}: no parameter {name}")
