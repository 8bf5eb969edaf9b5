"""anabist: graded SKY130 lab course in RF built-in self-test.

The package is small and lab-agnostic:

- ``pdk``       kit and tool discovery (sky130A under PDK_ROOT, ngspice, Magic, netgen)
- ``corners``   process/voltage/temperature corners and Monte Carlo seeds, as data
- ``sim``       Jinja2 deck rendering and parallel ngspice batch runs, one-line errors
- ``spec``      the specification table and checking measured figures against it
- ``layout``    Magic DRC/extraction and netgen LVS runners
- ``faults``    planted faults (netlist and layout edits) that a checker must reject
- ``lab``       loading a lab's checker and grading a design directory
- ``rules``     what a design folder may hold (netlists, layout scripts); safe expressions
- ``sandbox``   bubblewrap around every tool run on a design
- ``drawing``   the Magic Tcl writer of layout scripts (guard rings, shields)
- ``layout_check`` guard rings, dummies and shields read from the drawn geometry
- ``pnr``       OpenROAD place and route of a standard-cell block, its GDS into Magic
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
LABS = ROOT / "labs"
SPECS = ROOT / "specs"


class AnabistError(Exception):
    """An error a student or CI should read as one line (no traceback)."""


class DesignRefused(Exception):
    """A design that is not graded at all: one line per cause (``reasons``). Not an
    AnabistError, so that a checker's handling of a row's failure does not swallow it."""

    def __init__(self, reasons: list[str]):
        self.reasons = list(reasons)
        super().__init__("; ".join(self.reasons))
