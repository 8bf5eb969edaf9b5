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


# Sections of sky130.lib.spice the project loads (corners.py: five processes, each with its
# *_mm mismatch form).
SECTIONS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")


@functools.cache
def lib_section(section: str) -> tuple[str, ...]:
    """The lines of one section of the kit's own ``sky130.lib.spice``, written out.

    ngspice spends 4-6 s on a ``.lib FILE SECTION`` statement (it reads the whole combined
    library to find the section) and 0.25 s on the same section's ``.param`` and ``.include``
    lines with absolute paths: same models, same mismatch draws. The section is read from the
    kit at run time, never copied into the repository; a kit without it is one line.
    """
    path = lib_path()
    lines: list[str] = []
    inside = False
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        words = line.split()
        if not inside:
            inside = len(words) == 2 and words[0].lower() == ".lib" and words[1] == section
            continue
        if words[:1] and words[0].lower() == ".endl":
            break
        if not words or line.startswith("*"):
            continue
        key = words[0].lower()
        if key == ".param":
            lines.append(line)
        elif key == ".include" and len(words) == 2:
            target = (path.parent / words[1].strip("\"'")).resolve()
            if not target.is_file():
                raise AnabistError(f"{path}:{n}: section {section} includes {words[1]}, which the kit lacks")
            lines.append(f'.include "{target}"')
        else:
            raise AnabistError(f"{path}:{n}: section {section} holds '{line}', which anabist cannot "
                               "write out (only .param and .include): the kit's combined library changed")
    else:
        raise AnabistError(f"{path}: the kit's combined library has no section '{section}' "
                           f"(.lib {section} ... .endl {section}): use a sky130A kit that has it")
    if not lines:
        raise AnabistError(f"{path}: section '{section}' of the kit's combined library is empty")
    return tuple(lines)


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
