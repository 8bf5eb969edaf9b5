"""Loading a lab and grading a design folder against its rows.

A lab folder ``labs/NN_name/`` holds ``checker.py`` with:

    BLOCK = "current_generator"          # rows of specs/table.csv with this block
    TITLE = "Lab 1: RF test-current generator"
    FILES = ("generator.spice", ...)     # files a design folder must hold
    INTERFACE = {"generator.spice": {"current_generator": ("in", "out", ...)}}   # checked by rules
    EXTERNAL = {"sar_logic": Path(...)}  # optional: subckts the lab puts beside the design
    PYTHON_IMPORTS = {"tester.py": ("math", "numpy")}   # optional: a .py file's allowed imports
                                         # (default: rules.LAYOUT_IMPORTS); it runs in the sandbox
    FAULTS = [Fault(...), ...]           # planted faults
    def measure(ctx) -> list[Measurement]
    def notes(ctx) -> str                # optional: datasheet text (figures, hand vs sim)
    def plots(ctx, outdir) -> list[Path] # optional: PNGs for the datasheet (build folder)

and ``reference/`` (the solution), ``template/`` (the student's start), ``benches/``.

A design folder is checked by anabist.rules before any bench runs (one line per cause, no row
graded), and every tool run on a student's design goes through anabist.sandbox.
"""

from __future__ import annotations

import importlib.util
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import AnabistError, BUILD, DesignRefused, LABS
from . import corners as corners_mod
from . import layout, pdk, rules, sandbox, sim, spec
from .faults import Fault


# ---------------------------------------------------------------- design parameters
def read_params(path: Path) -> dict[str, float]:
    """``.param`` values of a design netlist; an unset one (``?``, ``TODO``), one that is not a
    finite number, or a file that cannot be read is one line."""
    shown = _rel(path)
    text, why = rules.read_text(path, shown)
    if text is None:
        raise AnabistError(why[0])
    values, why = rules.params(text, shown)
    if why:
        raise AnabistError(why[0])
    return values


def numeric(path: Path, out: Path, params: dict[str, float] | None = None) -> Path:
    """Write a copy of a netlist with every ``{expression}`` evaluated and ``.param`` lines
    dropped, for tools that do not evaluate parameters (netgen LVS). Expressions are evaluated
    by anabist.rules (numbers, parameters, a few functions: never Python's eval)."""
    params = read_params(path) if params is None else params

    def value(m: re.Match) -> str:
        try:
            x = rules.evaluate(m.group(1), params)
        except ValueError as e:
            raise AnabistError(f"{_rel(path)}: cannot evaluate {{{m.group(1)}}}: {e}") from None
        return f"{x:.6g}"

    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [ln for ln in text.splitlines() if not re.match(r"^\s*\.param\s", ln, re.I)]
    out.write_text(re.sub(r"\{([^{}]+)\}", value, "\n".join(lines) + "\n"))
    return out


def _rel(p: Path) -> str:
    return sim._rel(p)


# ---------------------------------------------------------------- grading context
@dataclass
class Context:
    lab: "Lab"
    design: Path                       # a copy of the graded design folder (faults edit it)
    form: str
    corners: tuple
    seeds: list[int]
    work: Path
    fault: Fault | None = None
    quiet: bool = False
    origin: Path | None = None                 # the design folder as given (for messages)
    data: dict = field(default_factory=dict)   # curves kept for plots and notes
    only: frozenset | None = None              # the rows asked for (None: every row of the lab)

    def wants(self, *rows: str) -> bool:
        """Whether any of these rows is graded now: a checker may skip the benches of rows
        nobody asked for (``grade --rows``; a planted fault asks for the row that must catch it)."""
        return self.only is None or any(r in self.only for r in rows)

    def src(self, filename: str) -> str:
        """How to name a design file in a message: the student's own path."""
        return _rel((self.origin or self.design) / filename)

    def bench(self, name: str, **kw) -> str:
        """Render labs/NN/benches/<name>."""
        return sim.render(self.lab.folder / "benches" / name, **kw)

    def run(self, decks: list[sim.Deck]) -> list[sim.Result]:
        return sim.run(decks, self.work / "sim", quiet=self.quiet)

    def say(self, msg: str) -> None:
        if not self.quiet:
            print(f"  {msg}", file=sys.stderr, flush=True)

    def layout_body(self, params: dict, script: str = "layout.py", func: str = "tcl") -> str:
        """Call ``func(params)`` of the design's layout script in its own sandboxed process; it
        returns the Magic Tcl body. An error in a student's script (an exception, SystemExit,
        an endless loop or endless output) is one line naming the file and line."""
        path = self.design / script
        if not path.is_file():
            raise AnabistError(f"{self.src(script)}: file missing: the layout script must be in the design folder")
        return layout.run_script(path, func, params, self.work / "layout_script", self.src(script))

    def draw(self, body: str, cell: str) -> layout.Signoff:
        """Build the cell from a Tcl body (after the fault's Tcl edit), then DRC and extract."""
        if self.fault and self.fault.tcl:
            body = self.fault.tcl(body)
        lay = self.work / "layout"
        who = self.src("layout.py")
        t0 = time.monotonic()
        layout.build(body, cell, lay, who=who)
        s = layout.signoff(cell, lay, who=who)
        self.say(f"layout {cell}: {s.width:.2f} x {s.height:.2f} um, DRC {s.drc_count}, "
                 f"extracted in {time.monotonic() - t0:.1f} s")
        return s

    def layout_views(self, body: str, cell: str, schematic: Path, subckt: str
                     ) -> tuple[layout.Signoff, layout.Lvs, dict[str, Path]]:
        """Draw, DRC, extract, LVS against the (numeric) schematic netlist, and wrap the C and
        R+C extractions as ``.subckt {subckt}`` with the schematic's pins, so that a bench
        simulates the views ``schematic``, ``pex_c`` and ``pex_rc`` by one include."""
        s = self.draw(body, cell)
        lay = self.work / "layout"
        sch = numeric(schematic, lay / f"{subckt}_schematic.spice")
        res = layout.lvs(s.lvs_netlist, cell, sch, subckt, lay)
        self.say(f"LVS {cell} vs {schematic.name}: {res.summary}")
        pins = layout.subckt_pins(sch.read_text(), subckt)
        views = {"schematic": schematic}
        for v, net in (("pex_c", s.pex_c), ("pex_rc", s.pex_rc)):
            views[v] = layout.wrap(net, cell, pins, lay / f"{subckt}_{v}.spice", name=subckt)
        return s, res, views


# ---------------------------------------------------------------- labs
@dataclass
class Lab:
    folder: Path
    module: object

    @property
    def name(self) -> str:
        return self.folder.name

    @property
    def title(self) -> str:
        return getattr(self.module, "TITLE", self.name)

    @property
    def block(self) -> str:
        return self.module.BLOCK

    @property
    def faults(self) -> dict[str, Fault]:
        return {f.name: f for f in getattr(self.module, "FAULTS", [])}

    def rows(self) -> list[spec.Row]:
        return spec.block_rows(self.block)

    @property
    def interface(self) -> dict[str, dict[str, tuple[str, ...]]]:
        """Per design file, the subckts the benches instantiate and their pins in order."""
        return getattr(self.module, "INTERFACE", {})

    @property
    def external(self) -> dict[str, Path]:
        """Subckts the lab provides beside the design (name -> the netlist that defines it)."""
        return getattr(self.module, "EXTERNAL", {})

    def preflight(self, design: Path, shown: str) -> list[str]:
        """Reasons, one line each, why a design folder is refused before any bench runs: a
        missing file, a netlist or layout script against anabist.rules, or a netlist ngspice
        cannot read (one parse of the design's subckts at tt, in the sandbox)."""
        why: list[str] = []
        for f in getattr(self.module, "FILES", ()):
            path, name = design / f, f"{shown}/{f}"
            if not path.is_file():
                why.append(f"{name}: file missing: a design folder for {self.name} must hold it")
            elif f.endswith(".spice"):
                why += rules.check_netlist(path, name, self.interface.get(f, {}), tuple(self.external))
            elif f.endswith(".py"):
                allowed = getattr(self.module, "PYTHON_IMPORTS", {}).get(f, rules.LAYOUT_IMPORTS)
                why += rules.check_python(path, name, allowed)
        return why or self._parse(design, shown)

    def _parse(self, design: Path, shown: str) -> list[str]:
        """ngspice reads the design (and what the lab puts beside it) and builds each subckt."""
        files = [f for f in self.interface if self.interface[f]]
        if not files:
            return []
        includes = [str(p) for p in self.external.values()]
        if any(str(p).endswith(".spice") for p in self.external.values()):
            includes.insert(0, str(pdk.stdcell_spice()))
        includes += [str((design / f).resolve()) for f in files]
        xs = [f"xsmoke{i} " + " ".join(f"smoke{i}_{p}" for p in pins) + f" {name}"
              for i, (name, pins) in enumerate((n, p) for f in files for n, p in self.interface[f].items())]
        text = sim.render(sim.DECKS / "parse.spice.j2", corner=corners_mod.corners("short")[0],
                          includes=includes, instances=xs)
        deck = sim.Deck("parse", text, source=f"{shown}/{files[0]}", timeout=300)
        res = sim.run([deck], BUILD / self.name / "parse" / design.parent.name, quiet=True)[0]
        return [] if res.ok else [res.error]

    def grade(self, design: Path | None = None, form: str = "short", fault: str | None = None,
              n: int | None = None, quiet: bool = False, tag: str | None = None,
              rows: tuple[str, ...] | None = None) -> tuple[spec.Report, Context]:
        """Grade a design folder (the reference when None). A student's folder is checked by
        anabist.rules and graded only inside the sandbox; a refused one gets a report whose
        ``refused`` holds one line per cause and no row graded. ``rows``: grade only these
        (the checker skips the benches no asked row needs)."""
        if rows is not None:
            unknown = sorted(set(rows) - {r.id for r in self.rows()})
            if unknown:
                raise AnabistError(f"{self.name} has no row {', '.join(unknown)}: its rows are "
                                   f"{', '.join(r.id for r in self.rows())}")
        src = Path(design) if design else self.folder / "reference"
        student = design is not None
        shown = _rel(src)
        f = None
        if fault:
            if fault not in self.faults:
                raise AnabistError(f"{self.name} has no fault '{fault}': "
                                   f"see python -m anabist faults {self.name}")
            f = self.faults[fault]
        tag = tag or ("reference" if design is None else "design") + (f"-{fault}" if fault else "") + f"-{form}"
        work = BUILD / self.name / tag
        if work.exists():
            shutil.rmtree(work)
        copy = work / "design"
        title = f"{self.title} [{'reference' if design is None else shown}" \
                f"{', fault ' + fault if fault else ''}, {form} form]"
        only = frozenset(rows) if rows is not None else None
        rows = [r for r in self.rows() if only is None or r.id in only]
        if only is not None:
            title = title[:-1] + f", rows {', '.join(r.id for r in rows)}]"
        ctx = Context(self, copy, form, corners_mod.corners(form), corners_mod.seeds(form, n), work,
                      fault=f, quiet=quiet, origin=src, only=only)
        t0 = time.monotonic()
        why = rules.check_folder(src, shown)
        if not why:
            shutil.copytree(src, copy, symlinks=True, ignore=shutil.ignore_patterns("__pycache__"))
            if f and f.apply:
                f.apply(copy)
        try:
            with sandbox.policy(student):
                why = why or self.preflight(copy, shown)
                measured = [] if why else self.module.measure(ctx)
        except DesignRefused as e:
            why = e.reasons
        except AnabistError as e:
            # The whole design could not be measured: every row fails with that one reason,
            # naming the student's folder rather than the graded copy.
            why = why or [str(e).replace(_rel(copy), shown)]
        if why:
            why = [w.replace(_rel(copy), shown) for w in why]
            measured = [spec.Measurement(r.id, None, "-", "-", why[0]) for r in rows]
        report = spec.check(rows, [m for m in measured if only is None or m.row in only], title)
        report.refused = why
        ctx.data["seconds"] = time.monotonic() - t0
        if design is None and fault is None and form == "short" and n is None and only is None:
            from . import status       # the CI form's reference grade, kept for the open list
            status.store(self, report)
        return report, ctx


def find(name: str) -> Lab:
    """A lab by folder name or number prefix (``01`` or ``01_current_generator``)."""
    hits = [d for d in sorted(LABS.iterdir()) if d.is_dir() and (d.name == name or d.name.split("_")[0] == name
                                                                   or d.name.startswith(name))]
    if len(hits) != 1:
        known = ", ".join(d.name for d in sorted(LABS.iterdir()) if (d / "checker.py").is_file())
        raise AnabistError(f"no lab '{name}' (labs: {known})")
    return load(hits[0])


def load(folder: Path) -> Lab:
    path = folder / "checker.py"
    if not path.is_file():
        raise AnabistError(f"{folder.name} has no checker.py")
    modname = f"anabist_lab_{folder.name}"
    if modname in sys.modules:
        return Lab(folder, sys.modules[modname])
    specobj = importlib.util.spec_from_file_location(modname, path)
    mod = importlib.util.module_from_spec(specobj)
    sys.modules[modname] = mod
    specobj.loader.exec_module(mod)
    return Lab(folder, mod)


def all_labs() -> list[Lab]:
    return [load(d) for d in sorted(LABS.iterdir()) if (d / "checker.py").is_file()]


# ---------------------------------------------------------------- datasheet
def datasheet(lab: Lab, report: spec.Report, ctx: Context) -> Path:
    """Write labs/NN/datasheet.md (tables) and the plots (PNG, build folder)."""
    plotdir = BUILD / lab.name / "plots"
    plotdir.mkdir(parents=True, exist_ok=True)
    pngs = lab.module.plots(ctx, plotdir) if hasattr(lab.module, "plots") else []
    notes = lab.module.notes(ctx) if hasattr(lab.module, "notes") else ""
    corners_txt = ", ".join(c.name for c in ctx.corners)
    mc = (f"; Monte Carlo seeds {ctx.seeds[0]}..{ctx.seeds[-1]} at tt_mm" if ctx.data.get("mc") else "")
    lines = [f"# {lab.title}: datasheet", "",
             f"Generated by `python -m anabist datasheet {lab.name}` ({ctx.form} form: {corners_txt}{mc}). "
             "Do not edit by hand.", "",
             f"Result: **{'PASS' if report.passed else 'FAIL'}**. Brief = the course brief's figure; "
             "limit = the row of specs/table.csv; margin = worst distance inside the limit.", "",
             report.markdown(), ""]
    if notes:
        lines += [notes.rstrip(), ""]
    if pngs:
        lines += ["## Plots", "", "Written (not committed) to "
                  f"`build/{lab.name}/plots/` by the same command:", ""]
        lines += [f"- `{p.name}`" for p in pngs] + [""]
    out = lab.folder / "datasheet.md"
    out.write_text("\n".join(lines))
    return out


def fmt(x: float, nd: int = 3) -> str:
    return "-" if x is None or not math.isfinite(x) else f"{x:.{nd}g}"
