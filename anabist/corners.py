"""Process, voltage and temperature corners, and Monte Carlo seeds: data in one place.

The short form (CI) is typical plus the two extremes that bound speed and headroom, plus a
short fixed-seed mismatch Monte Carlo; the full form sweeps every combination.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)
MC_SEEDS_SHORT = 30          # fixed-seed mismatch samples in the short form
MC_SEEDS_FULL = 200          # default of the full form; `make mc N=...` overrides
FIRST_SEED = 1               # seeds are FIRST_SEED .. FIRST_SEED+N-1: reproducible


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.8
    temp: float = 27
    mismatch: bool = False   # local mismatch (the kit's *_mm sections)

    @property
    def section(self) -> str:
        """Section of sky130.lib.spice to load."""
        return f"{self.process}_mm" if self.mismatch else self.process

    @property
    def name(self) -> str:
        v = f"{self.vdd:.2f}".replace(".", "v")
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.section}_{v}_{t}C"

    def __str__(self) -> str:
        return self.name


TYPICAL = Corner("tt", 1.8, 27)
SLOW = Corner("ss", 1.62, 125)
FAST = Corner("ff", 1.98, -40)
SHORT = (TYPICAL, SLOW, FAST)
MC = Corner("tt", 1.8, 27, mismatch=True)


def full() -> tuple[Corner, ...]:
    """Every process x supply x temperature combination, typical first."""
    rest = [Corner(p, v, t) for p, v, t in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES)]
    return (TYPICAL,) + tuple(c for c in rest if c != TYPICAL)


def corners(form: str) -> tuple[Corner, ...]:
    if form == "short":
        return SHORT
    if form == "full":
        return full()
    raise ValueError(f"unknown form '{form}': use short or full")


def seeds(form: str, n: int | None = None) -> list[int]:
    """Monte Carlo seeds of a form; n overrides the count (make mc N=...)."""
    if n is None:
        n = MC_SEEDS_SHORT if form == "short" else MC_SEEDS_FULL
    return list(range(FIRST_SEED, FIRST_SEED + n))
