"""Planted faults: named edits of a copied design that a lab's checker must reject.

A fault edits the design folder (netlist sizes, a shorted or opened net in the layout
script...) or the generated Magic Tcl just before it runs (a spacing cut), and names the
row or check expected to catch it. CI grades every fault and requires that row to fail.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import AnabistError


@dataclass(frozen=True)
class Fault:
    name: str
    description: str
    expect: str                                   # row id that must fail
    apply: Callable[[Path], None] | None = None   # edits the copied design folder
    tcl: Callable[[str], str] | None = None       # edits the layout Tcl before Magic runs


def edit(path: Path, pattern: str, repl: str, count: int = 1, regex: bool = False) -> None:
    """Replace text in a design file; a fault that no longer finds its target is an error."""
    text = path.read_text()
    if regex:
        new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    else:
        n = text.count(pattern)
        new = text.replace(pattern, repl, count)
    if n == 0:
        raise AnabistError(f"fault cannot find '{pattern}' in {path.name}: the fault is out of date")
    path.write_text(new)


def scale_param(path: Path, name: str, factor: float) -> None:
    """Multiply ``.param name=value`` in a netlist by factor."""
    m = re.search(rf"^(\.param\s+.*?\b{re.escape(name)}\s*=\s*)([-+0-9.eE]+)", path.read_text(), re.M)
    if not m:
        raise AnabistError(f"fault cannot find .param {name} in {path.name}")
    edit(path, m.group(0), f"{m.group(1)}{float(m.group(2)) * factor:g}")


def append_tcl(extra: str) -> Callable[[str], str]:
    """A Tcl edit that adds drawing commands at the end of the body."""
    return lambda body: body.rstrip() + "\n# planted fault\n" + extra.strip() + "\n"
