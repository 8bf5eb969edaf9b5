"""``make bench``: how long ngspice takes to load the kit, and how long each lab takes to grade.

Printed in one run, side by side, with ``nproc``:

1. the load time of the kit: a deck with one nfet_01v8 and one operating point
   (tests/cases/decks/kit_only.spice.j2) with ``.lib FILE SECTION`` against the common
   header (the section's lines written out), per section, the median of ``repeat`` runs, one
   ngspice at a time; and the same for the equality test's deck (kitload.spice.j2: one of
   each device and a sky130_fd_sc_hd inverter, whose cell library costs both ways alike);
2. the short-form grade time of each lab's reference with the header, in the sandbox and
   again without it (``ANABIST_SANDBOX=off``: what the sandbox costs), and (unless
   ``lib_grades`` is off) again with ``.lib``, as absolute figures and ratios.

A benchmark, not a test: nothing here is judged against a time.
"""

from __future__ import annotations

import os
import statistics
import time

from . import BUILD, ROOT, corners, pdk, sim

DECKS = ROOT / "tests" / "cases" / "decks"
LOAD_DECKS = {"kit_only": "one nfet_01v8, op", "kitload": "one of each device + sky130_fd_sc_hd inverter; _mm: 3 seeds"}
SECTIONS = ("tt", "tt_mm", "ss", "ff")


def _load_times(deck: str, section: str, load: str, repeat: int) -> list[float]:
    process, _, mm = section.partition("_")
    corner = corners.Corner(process, 1.8, 27, mismatch=bool(mm))
    bench = DECKS / f"{deck}.spice.j2"
    text = sim.render(bench, corner=corner, cells=str(pdk.stdcell_spice()),
                      seeds=[1, 2, 3] if mm else [], kit_load=load)
    out = []
    for i in range(repeat):
        r = sim.run([sim.Deck(f"{deck}-{section}-{load}-{i}", text, source=str(bench), expects=("idn",))],
                    BUILD / "bench" / "load", njobs=1, quiet=True)[0]
        if not r.ok:
            raise SystemExit(f"bench: {r.error}")
        out.append(r.seconds)
    return out


def _grade(lab, load: str, sandbox: str = "on") -> float:
    env = {"ANABIST_KIT_LOAD": load, "ANABIST_SANDBOX": sandbox}
    old = {k: os.environ.get(k) for k in env}
    os.environ.update(env)
    try:
        t0 = time.monotonic()
        report, _ = lab.grade(quiet=True, tag=f"bench-{load}-{sandbox}")
        dt = time.monotonic() - t0
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    if not report.passed:
        print(f"  (note: {lab.name} did not pass with kit_load={load}, sandbox {sandbox})")
    return dt


def _sandbox_start(n: int) -> float:
    """The sandbox's own cost: the median wall time of running 'true' in it, minus plain."""
    import subprocess
    import tempfile
    from pathlib import Path
    from . import sandbox
    with tempfile.TemporaryDirectory(prefix="anabist-bench-") as tmp:
        def med(wrap: bool) -> float:
            out = []
            for _ in range(n):
                argv = sandbox.command(["true"], Path(tmp)) if wrap else ["true"]
                t0 = time.perf_counter()
                subprocess.run(argv, check=True)
                out.append(time.perf_counter() - t0)
            return statistics.median(out)
        return med(True) - med(False)


def main(labs_arg: str = "all", repeat: int = 5, lib_grades: bool = True) -> int:
    from . import lab as labs
    print(f"nproc {len(os.sched_getaffinity(0))} (machine: {os.cpu_count()} cores), "
          f"parallel ngspice jobs {sim.jobs()}, ngspice {pdk.tool_version('ngspice')}")
    print(f"\nkit load: ngspice wall time of a deck, .lib against the header, median of {repeat}, "
          "one ngspice at a time")
    print(f"  {'deck':<10} {'section':<8} {'.lib (s)':>9} {'header (s)':>11} {'ratio':>7}")
    for deck, what in LOAD_DECKS.items():
        ratios = []
        for section in SECTIONS:
            a = statistics.median(_load_times(deck, section, "lib", repeat))
            b = statistics.median(_load_times(deck, section, "sections", repeat))
            ratios.append(a / b)
            print(f"  {deck:<10} {section:<8} {a:9.2f} {b:11.2f} {a / b:6.1f}x", flush=True)
        print(f"  {deck}: {what}; worst ratio {min(ratios):.1f}x"
              + (" (the issue's goal: at least 15x)" if deck == "kit_only" else ""))
    if labs_arg == "none":
        return 0
    targets = labs.all_labs() if labs_arg == "all" else [labs.find(x) for x in labs_arg.split(",")]
    from . import sandbox
    if sandbox.unavailable() is None:
        cost = _sandbox_start(repeat * 10)
        print(f"\nsandbox start-up: {cost * 1e3:.1f} ms a tool run (median of {repeat * 10} runs of 'true', "
              "wrapped minus plain); a grade runs a few dozen tools")
    print(f"\nshort-form grade of each reference: header in the sandbox, header without it"
          f"{', .lib in the sandbox' if lib_grades else ''}\n  sandbox: {sandbox.state()}")
    print(f"  {'lab':<24} {'sandbox (s)':>12} {'none (s)':>9} {'cost':>7}"
          + (f" {'.lib (s)':>9} {'ratio':>7}" if lib_grades else ""))
    total = [0.0, 0.0, 0.0]
    for lab in targets:
        b = _grade(lab, "sections")
        n = _grade(lab, "sections", "off")
        total[0] += b
        total[1] += n
        line = f"  {lab.name:<24} {b:12.1f} {n:9.1f} {100 * (b / n - 1):+6.1f}%"
        if lib_grades:
            a = _grade(lab, "lib")
            total[2] += a
            line += f" {a:9.1f} {a / b:6.1f}x"
        print(line, flush=True)
    line = f"  {'all':<24} {total[0]:12.1f} {total[1]:9.1f} {100 * (total[0] / total[1] - 1):+6.1f}%"
    if lib_grades:
        line += f" {total[2]:9.1f} {total[2] / total[0]:6.1f}x"
    print(line)
    return 0
