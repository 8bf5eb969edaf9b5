"""Magic (draw, DRC, extraction) and netgen (LVS) runners.

A lab's layout script is Python that returns the body of a Magic Tcl script drawing the
cell (with Magic's sky130 device generators). These functions wrap it, run Magic in batch,
and read its answers from sentinel lines, since Magic exits 0 even when its script fails.
"""

from __future__ import annotations

import json
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import AnabistError, DesignRefused
from . import pdk, sandbox

DONE = "ANABIST_DONE"


def _run(argv: list[str], workdir: Path, log: Path, timeout: float, who: str, tool: str,
         reads=()) -> int:
    """Run a tool in the sandbox with workdir writable, its output into ``log``; the exit code.
    A time-out or a run the sandbox's limits stopped is one line."""
    rc = sandbox.run(argv, workdir, log, sandbox.TOOL, timeout, reads=reads)
    if rc is None:
        raise AnabistError(f"{who}: {tool} timed out after {timeout:g} s")
    stopped = sandbox.killed_by(rc, sandbox.TOOL)
    if stopped:
        raise AnabistError(f"{who}: {tool} {stopped}")
    return rc


def _read(log: Path) -> str:
    with open(log, errors="replace") as f:
        return f.read(LOG_LIMIT)


LOG_LIMIT = 64 << 20


def run_magic(script: str, workdir: Path, name: str, timeout: float = 600, who: str = "") -> str:
    """Run a Magic Tcl script in batch (in the sandbox); return its log. Raise one line if it
    stopped early."""
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.tcl"
    path.write_text(script.rstrip() + f"\nputs {DONE}\nquit -noprompt\n")
    pdk.tool_version("magic")
    logpath = workdir / f"{name}.log"
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), path.name], workdir, logpath,
         timeout, who or str(path), "Magic")
    log = _read(logpath)
    if DONE not in log:
        errs = [ln.strip() for ln in log.splitlines()
                if re.search(r"^Error|error|invalid command|can't read|wrong # args", ln)
                and "RLIMIT" not in ln]
        raise AnabistError(f"{who or path}: Magic stopped before the end: {errs[0] if errs else 'see ' + str(logpath)}")
    return log


RUNNER = Path(__file__).resolve().parent / "script_runner.py"


def run_script(script: Path, func: str, params: dict, workdir: Path, who: str, timeout: float = 300,
               kind: str = "text"):
    """``func(params)`` of a design's layout script, run in its own sandboxed process (a
    Python that may write only ``workdir``, 30 CPU seconds, 64 MiB of output); the Tcl text
    it returns (``kind="json"``: the dict or list it returns, e.g. a tester's figures). An
    exception in the script is an AnabistError (the layout's rows fail, the schematic is still
    graded); SystemExit, an endless loop, endless output or a crash refuse
    the design (DesignRefused). Either is one line naming the script and, where Python knows
    it, the line."""
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    (workdir / "params.json").write_text(json.dumps(params))
    argv = [sys.executable, "-I", str(RUNNER), str(Path(script).resolve()), func,
            str(workdir / "params.json"), str(workdir)] + (["json"] if kind == "json" else [])
    log = workdir / "print.log"
    rc = sandbox.run(argv, workdir, log, sandbox.SCRIPT, timeout, reads=(Path(script).resolve(),))
    if rc is None:
        raise DesignRefused([f"{who}: did not finish in {timeout:g} s (an endless loop?)"])
    stopped = sandbox.killed_by(rc, sandbox.SCRIPT)
    if stopped:
        raise DesignRefused([f"{who}: {stopped}"])
    try:
        result = json.loads((workdir / "result.json").read_text())
    except (OSError, ValueError):
        raise DesignRefused([f"{who}: stopped without a result (exit {rc})"]) from None
    if "error" in result:
        line = f":{result['line']}" if result.get("line") else ""
        msg = f"{who}{line}: {result['error']}"
        raise DesignRefused([msg]) if result.get("refuse") else AnabistError(msg)
    if kind == "json":
        body = workdir / "body.json"
        if not body.is_file():
            raise AnabistError(f"{who}: returned nothing")
        return json.loads(body.read_text(errors="replace"))
    body = workdir / "body.tcl"
    if not body.is_file():
        raise AnabistError(f"{who}: returned no Tcl text")
    return body.read_text(errors="replace")


def build(body: str, cell: str, workdir: Path, who: str = "") -> Path:
    """Draw ``cell`` with a Tcl body and save it (with its generated children) in workdir."""
    script = f"""drc off
load {cell} -silent
{body}
select top cell
writeall force
puts "BUILT {cell}"
"""
    run_magic(script, workdir, f"build_{cell}", who=who)
    mag = workdir / f"{cell}.mag"
    if not mag.is_file():
        raise AnabistError(f"{who or cell}: Magic wrote no {cell}.mag")
    return mag


@dataclass
class Signoff:
    cell: str
    drc_count: int
    drc_why: list[str]
    width: float               # bounding box, um
    height: float
    lvs_netlist: Path
    pex_c: Path
    pex_rc: Path

    @property
    def area_mm2(self) -> float:
        return self.width * self.height * 1e-6


def signoff(cell: str, workdir: Path, who: str = "") -> Signoff:
    """Full-deck DRC, bounding box, and LVS / C / R+C extraction of a built cell, in one session."""
    ext = {k: workdir / f"ext_{k}" for k in ("lvs", "c", "rc")}
    for d in ext.values():
        d.mkdir(parents=True, exist_ok=True)
    out = {k: workdir / f"{cell}_{k}.spice" for k in ext}
    # Extraction first: a DRC run after "select top cell" made Magic drop a res_high_po device
    # from the next extraction, and extresist needs the box on the cell ("Couldn't find def
    # corresponding to box" otherwise); both seen with magic 8.3.629.
    script = f"""load {cell}
extract path {ext['lvs']}
extract all
ext2spice lvs
ext2spice -p {ext['lvs']} -o {out['lvs']}
extract path {ext['c']}
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p {ext['c']} -o {out['c']}
extract path {ext['rc']}
extract all
ext2sim labels on
ext2sim -p {ext['rc']} -o {ext['rc']}/{cell}.sim
select top cell
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {ext['rc']} -o {out['rc']}
select top cell
set s [cif scale out]
set bb [box values]
puts "BBOX [expr {{([lindex $bb 2]-[lindex $bb 0])*$s}}] [expr {{([lindex $bb 3]-[lindex $bb 1])*$s}}]"
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
foreach {{msg boxes}} [drc listall why] {{ puts "DRC_WHY $msg ([llength $boxes] boxes)" }}
"""
    log = run_magic(script, workdir, f"signoff_{cell}", who=who)
    m = re.search(r"^BBOX (\S+) (\S+)", log, re.M)
    d = re.search(r"^DRC_COUNT (\d+)", log, re.M)
    if not (m and d):
        raise AnabistError(f"{who or cell}: Magic gave no bounding box or DRC count")
    for k, p in out.items():
        if not p.is_file():
            raise AnabistError(f"{who or cell}: Magic wrote no {k} netlist")
    if f"{cell}.res.ext" not in {p.name for p in ext["rc"].iterdir()}:
        raise AnabistError(f"{who or cell}: Magic's extresist wrote no {cell}.res.ext (R+C extraction failed)")
    why = re.findall(r"^DRC_WHY (.*)$", log, re.M)
    return Signoff(cell, int(d.group(1)), why, float(m.group(1)), float(m.group(2)),
                   out["lvs"], out["c"], out["rc"])


# ---------------------------------------------------------------- LVS
@dataclass
class Lvs:
    clean: bool
    summary: str                       # one line for a report
    details: list[str] = field(default_factory=list)
    report: Path | None = None


def lvs(layout: Path, cell: str, schematic: Path, schem_cell: str, workdir: Path) -> Lvs:
    """netgen LVS with the kit's setup; netgen always exits 0, so its report is read."""
    pdk.tool_version("netgen")
    rpt = workdir / f"lvs_{cell}.out"
    _run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {schem_cell}",
          str(pdk.netgen_setup()), str(rpt)], workdir, workdir / f"lvs_{cell}.log", 600, cell, "netgen",
         reads=(Path(layout), Path(schematic)))
    text = rpt.read_text() if rpt.is_file() else ""
    return parse_lvs(text, rpt)


def parse_lvs(text: str, rpt: Path | None = None) -> Lvs:
    ok = re.search(r"^Final result: Circuits match uniquely\.\s*$", text, re.M) is not None
    problems = []
    if "Property errors were found" in text:
        props = re.findall(r"^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)", text, re.M)
        problems.append("property errors: " + ", ".join(f"{n} layout {a} vs schematic {b}" for n, a, b in props[:4]))
    if "Netlists do not match" in text:
        problems.append("netlists do not match")
    if "failed pin matching" in text:
        problems.append("top level cell failed pin matching")
    m = re.search(r"Number of devices: (\d+)\s+\|Number of devices: (\d+)", text)
    if m and m.group(1) != m.group(2):
        problems.append(f"devices: layout {m.group(1)} vs schematic {m.group(2)}")
    m = re.search(r"Number of nets: (\d+)\s+\|Number of nets: (\d+)", text)
    if m and m.group(1) != m.group(2):
        problems.append(f"nets: layout {m.group(1)} vs schematic {m.group(2)}")
    if not text:
        problems.append("netgen wrote no report")
    clean = ok and not problems
    summary = "match uniquely" if clean else "; ".join(dict.fromkeys(problems)) or "no unique match"
    return Lvs(clean, summary, problems, rpt)


# ---------------------------------------------------------------- post-layout netlists
def subckt_pins(netlist: str, name: str) -> list[str]:
    """Pins of ``.subckt name`` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise AnabistError(f"no .subckt {name} in the netlist")
    return [t for t in m.group(1).split() if "=" not in t]


_CAP = re.compile(r"^C\d+\s+(\S+)\s+(\S+)\s+([^\s$]+)\s*(\$.*)?$", re.I)


def canonical_caps(text: str) -> str:
    """Magic writes the extracted coupling capacitors in hash order, which changes from run to
    run (same capacitors, other order and node order); the order of elements changes a
    transient's rounding (seen: 0.4-1.4 % on a settling time). Write them sorted by node
    pair, renamed Cx0, Cx1, ... in the places they held, so a layout simulates the same every run."""
    lines = text.splitlines()
    blocks: dict[int, list[int]] = {}       # caps of each .subckt ... .ends, sorted within it
    block = 0
    for i, ln in enumerate(lines):
        if re.match(r"^\.(subckt|ends)\b", ln, re.I):
            block += 1
        elif _CAP.match(ln):
            blocks.setdefault(block, []).append(i)
    n = 0
    for at in blocks.values():
        caps = sorted((tuple(sorted(m.group(1, 2))), m.group(3), m.group(4) or "")
                      for m in (_CAP.match(lines[i]) for i in at))
        for i, ((a, b), value, note) in zip(at, caps):
            lines[i] = f"Cx{n} {a} {b} {value}" + (f" {note}" if note else "")
            n += 1
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def wrap(extracted: Path, cell: str, schematic_pins: list[str], out: Path, name: str | None = None) -> Path:
    """Write a netlist whose ``.subckt name`` has the schematic's pin order around the
    extracted cell, so one bench runs schematic, C- and RC-extracted views unchanged.
    The extracted substrate (VSUBS) is tied to the schematic's vss/gnd pin."""
    name = name or cell
    text = canonical_caps(extracted.read_text())
    inner = f"{cell}__{out.stem}"
    text = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    lay = subckt_pins(text, inner)
    lower = {p.lower(): p for p in schematic_pins}
    ground = next((lower[g] for g in ("vss", "gnd", "vgnd", "avss") if g in lower), "0")
    conn = []
    for p in lay:
        if p.lower() in lower:
            conn.append(lower[p.lower()])
        elif p.upper().startswith("VSUBS") or p.lower() in ("sub", "vsub"):
            conn.append(ground)
        else:
            raise AnabistError(f"{extracted.name}: extracted pin '{p}' is not a schematic pin "
                               f"({' '.join(schematic_pins)}): label it as in the schematic")
    missing = [p for p in schematic_pins if p.lower() not in {q.lower() for q in lay}]
    if missing:
        raise AnabistError(f"{extracted.name}: layout has no pin {', '.join(missing)}: add a port label")
    out.write_text(text + f"\n.subckt {name} {' '.join(schematic_pins)}\n"
                   f"X0 {' '.join(conn)} {inner}\n.ends {name}\n")
    return out
