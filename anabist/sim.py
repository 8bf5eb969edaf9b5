"""Render SPICE decks from Jinja2 benches and run them as parallel ngspice batch jobs.

A bench reports figures on lines it echoes itself, never by scraping ngspice's warnings:

    meas ac s21 find vdb(s21) at=2.1e9
    echo "@@ s21 $&s21"

Each ``@@ key value...`` line appends one sample to ``Result.values[key]`` (a Monte Carlo
loop echoes the same key once per seed). A failed deck gets one line in ``Result.error``
that names the deck's source file and the cause: non-convergence, time-out, a missing
subckt or pin, a syntax error, or a figure the bench never produced.
"""

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import AnabistError, ROOT
from . import pdk, sandbox

DECKS = Path(__file__).resolve().parent / "decks"
DEFAULT_TIMEOUT = 900.0
# The kit's spinit (ngbehavior=hsa: the right model bin for nf > 1), and one thread per
# ngspice: ngspice starts 2 OpenMP threads by default whatever OMP_NUM_THREADS says, and
# two such processes on two cores spin against each other (a 5 s deck took > 60 s).
# The runner gets its parallelism from processes instead.
SPICEINIT = "{kit}\n* anabist: one OpenMP thread per ngspice process\nset num_threads=1\n"


def jobs() -> int:
    """Parallel ngspice processes: ANABIST_JOBS, else the cores this process may run on
    (taskset and cgroup CPU sets count; os.cpu_count() would see the whole machine)."""
    if int(os.environ.get("ANABIST_JOBS", 0)):
        return int(os.environ["ANABIST_JOBS"])
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:          # not Linux
        return os.cpu_count() or 1


# ---------------------------------------------------------------- rendering
@dataclass
class Deck:
    name: str                      # unique; also the job folder's name
    text: str                      # the rendered SPICE deck
    source: str = ""               # file a reader should look at when it fails
    expects: tuple[str, ...] = ()  # figures it must echo (missing -> error)
    timeout: float = DEFAULT_TIMEOUT


def render(bench: Path, **ctx) -> str:
    """Render a Jinja2 bench; common macros live in anabist/decks (``common.j2``).

    ``lib`` (the combined model library) is supplied; ``corner`` should be given by the
    caller. ``kit_load="lib"`` (or ANABIST_KIT_LOAD=lib) makes the common header load the kit
    by ``.lib`` (slow: for the equality test and ``make bench``) instead of the section's
    lines. An undefined variable is one line naming the bench and the variable.
    """
    bench = Path(bench)
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader([str(bench.parent), str(DECKS)]),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)
    ctx.setdefault("lib", str(pdk.lib_path()))
    env.globals["lib_section"] = pdk.lib_section
    env.globals["kit_load"] = ctx.pop("kit_load", os.environ.get("ANABIST_KIT_LOAD", "sections"))
    try:
        return env.get_template(bench.name).render(**ctx)
    except jinja2.UndefinedError as e:
        raise AnabistError(f"{_rel(bench)}: bench needs a value the caller did not give ({e.message})") from None
    except jinja2.TemplateSyntaxError as e:
        raise AnabistError(f"{_rel(Path(e.filename or bench))}:{e.lineno}: template syntax error: {e.message}") from None
    except jinja2.TemplateNotFound as e:
        raise AnabistError(f"{_rel(bench)}: template not found: {e.message}") from None


def _rel(p: Path | str) -> str:
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# ---------------------------------------------------------------- results
@dataclass
class Result:
    deck: Deck
    dir: Path
    values: dict[str, list] = field(default_factory=dict)
    error: str | None = None
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return self.error is None

    def get(self, key: str) -> float:
        """The figure ``key`` (first sample); NaN when absent."""
        v = self.values.get(key)
        return float(v[0]) if v else math.nan

    def samples(self, key: str) -> np.ndarray:
        """All samples of ``key`` (one per Monte Carlo seed), NaN where a sample failed."""
        return np.array([float(x) if np.ndim(x) == 0 else np.nan for x in self.values.get(key, [])])

    def table(self, filename: str) -> dict[str, np.ndarray]:
        """Columns written by ``wrdata filename ...`` (with ``set wr_vecnames`` and
        ``set wr_singlescale``), by vector name; the scale (frequency, time) comes first."""
        path = self.dir / filename
        if not path.is_file():
            raise AnabistError(f"{self.deck.source or self.deck.name}: the bench wrote no {filename}")
        with open(path) as f:
            names = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        return {n: data[:, i] for i, n in enumerate(names)}


def parse_values(log: str) -> dict[str, list]:
    values: dict[str, list] = {}
    for line in log.splitlines():
        line = line.strip().strip('"')   # ngspice quotes an echo that expands a vector
        if not line.startswith("@@ "):
            continue
        parts = line[3:].split()
        if not parts:
            continue
        nums = []
        for tok in parts[1:]:
            try:
                nums.append(float(tok.rstrip(",")))
            except ValueError:
                nums = []
                break
        sample = math.nan if not nums else (nums[0] if len(nums) == 1 else np.array(nums))
        values.setdefault(parts[0], []).append(sample)
    return values


# Causes, in the order they are looked for; each maps a log pattern to a reader's line.
_CAUSES = [
    (r"unknown subckt: (\S+)((?: \S+)*)\s*\n\s*in line no\. (\d+)",
     lambda m: f"missing subckt '{m.group(2).split()[-1] if m.group(2) else '?'}' used by {m.group(1)}: "
               f"include the file that defines it or fix the name"),
    (r"Too (few|many) parameters for subcircuit type \"(\S+)\" \(instance: (\S+)\)",
     lambda m: f"instance {m.group(3)[1:] if m.group(3).startswith('xx') else m.group(3)} has too {m.group(1)} "
               f"pins for subckt {m.group(2)}: make its node list match '.subckt {m.group(2)} ...'"),
    (r"Mismatch: (\d+) formal but (\d+) actual params",
     lambda m: f"an instance gives {m.group(2)} parameter(s) to a subckt that takes {m.group(1)}: "
               "give only the parameters its .subckt line declares"),
    (r"[Cc]ould not find a valid modelname.*?\n?.*?(\S+)",
     lambda m: "a device names a model the kit does not have: check the device name (e.g. sky130_fd_pr__nfet_01v8)"),
    (r"[Uu]ndefined parameter \[?(\w+)\]?",
     lambda m: f"parameter '{m.group(1)}' is not defined: give it a value with .param {m.group(1)}=..."),
    (r"Error on line (\d+) or its substitute:\s*\n\s*(.*)\n\s*(.*)",
     lambda m: f"syntax error at '{m.group(2).strip()}': {m.group(3).strip()}"),
    (r"Timestep too small.*?(?:trouble with node \"([^\"]+)\")?\s*$",
     lambda m: "did not converge (transient: timestep too small"
               + (f", trouble at node {m.group(1)}" if m.group(1) else "") + "): check the circuit's DC path and sizes"),
    (r"(?:gmin|source) stepping failed[\s\S]*?(?:source stepping failed|Iteration limit)",
     lambda m: "did not converge (no DC operating point): check bias paths, floating nodes and sizes"),
    (r"singular matrix[^\n]*",
     lambda m: "singular matrix: a node has no DC path to ground or a loop of voltage sources"),
    (r"Error: (.*)",
     lambda m: f"ngspice error: {m.group(1).strip()}"),
]
_IGNORED_ERRORS = ("incomplete or empty netlist", "no such variable", "no such vector")


def diagnose(log: str) -> str | None:
    """One line saying why ngspice failed, or None when nothing went wrong."""
    for pattern, say in _CAUSES:
        for m in re.finditer(pattern, log, re.M):
            if pattern.startswith("Error: (") and any(s in m.group(1) for s in _IGNORED_ERRORS):
                continue
            return say(m)
    return None


# ---------------------------------------------------------------- running
_INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)
LOG_LIMIT = 64 << 20        # the most of an ngspice log that is read back


# ---------------------------------------------------------------- a session's repeated decks
# ANABIST_SIM_CACHE=1 (the test suite sets it): a deck that was already run in this process,
# with the same text and the same contents of every file it includes, is not run again; its
# outputs are copied. ngspice is deterministic here (fixed seeds, no TRNOISE), so the copy is
# what the run would give. The kit's files are keyed by path (they do not change).
_CACHE: dict[str, tuple[Path, int]] = {}
CACHE_DIR = ROOT / "build" / "simcache"
_FILE_HASH: dict[tuple, str] = {}


def _file_key(path: str) -> str:
    p = Path(path)
    try:
        st = p.stat()
    except OSError:
        return f"missing:{path}"
    if str(p.resolve()).startswith(str(pdk.pdk_root().resolve())):
        return f"kit:{path}"
    k = (str(p.resolve()), st.st_mtime_ns, st.st_size)
    if k not in _FILE_HASH:
        _FILE_HASH[k] = hashlib.sha256(p.read_bytes()).hexdigest()
    return _FILE_HASH[k]


def _cache_key(text: str) -> str:
    keyed = _INCLUDE.sub(lambda m: m.group(0).replace(m.group(1), _file_key(m.group(1))), text)
    return hashlib.sha256(keyed.encode()).hexdigest()


def _run_one(deck: Deck, root: Path) -> Result:
    d = root / deck.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    (d / "deck.spice").write_text(deck.text)
    (d / ".spiceinit").write_text(SPICEINIT.format(kit=pdk.spinit().read_text()))
    t0 = time.monotonic()
    res = Result(deck, d)
    who = deck.source or f"{deck.name}/deck.spice"
    # ngspice runs in the sandbox: it reads the deck's includes and writes only its folder
    reads = tuple(Path(p) for p in _INCLUDE.findall(deck.text) if Path(p).is_absolute())
    logpath = d / "ngspice.log"
    key = _cache_key(deck.text) if os.environ.get("ANABIST_SIM_CACHE") == "1" else None
    if key and key in _CACHE and (_CACHE[key][0] / "ngspice.log").is_file():
        kept, rc = _CACHE[key]
        for f in kept.iterdir():
            shutil.copy(f, d / f.name)
    else:
        rc = sandbox.run(["ngspice", "-b", "deck.spice"], d, logpath, sandbox.TOOL, deck.timeout, reads=reads)
        if key and rc is not None:
            kept = CACHE_DIR / key
            if kept.exists():
                shutil.rmtree(kept)
            kept.mkdir(parents=True)
            for f in d.iterdir():
                if f.is_file() and f.name not in ("deck.spice", ".spiceinit"):
                    shutil.copy(f, kept / f.name)
            _CACHE[key] = (kept, rc)
    if rc is None:
        res.error = f"{who}: timed out after {deck.timeout:g} s (simulation too long or stuck)"
    res.seconds = time.monotonic() - t0
    with open(logpath, errors="replace") as f:
        log = f.read(LOG_LIMIT)
    res.values = parse_values(log)
    if res.error is None:
        stopped = sandbox.killed_by(rc, sandbox.TOOL)
        cause = diagnose(log)
        missing = [k for k in deck.expects if not any(
            np.all(np.isfinite(np.atleast_1d(v))) for v in res.values.get(k, []))]
        if stopped and (missing or not deck.expects):
            res.error = f"{who}: ngspice {stopped}"
        elif cause and (missing or not deck.expects):
            res.error = f"{who}: {cause}"
        elif missing:
            res.error = f"{who}: the bench produced no {', '.join(missing)} (ngspice exit {rc})"
        elif rc not in (0, None) and not res.values:
            res.error = f"{who}: ngspice exited with {rc}"
    return res


def run(decks: list[Deck], workdir: Path, njobs: int | None = None, quiet: bool = False) -> list[Result]:
    """Run decks in parallel (one ngspice process each), results in the decks' order."""
    pdk.tool_version("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError(f"deck names must be unique: {names}")
    n = len(decks)
    done = 0
    out: list[Result | None] = [None] * n

    def one(i: int) -> None:
        nonlocal done
        r = _run_one(decks[i], workdir)
        out[i] = r
        done += 1
        if not quiet:
            state = "ok" if r.ok else "FAILED"
            print(f"  [{done}/{n}] {decks[i].name:<36} {r.seconds:6.1f} s  {state}", file=sys.stderr, flush=True)

    with ThreadPoolExecutor(max_workers=max(1, min(njobs or jobs(), n or 1))) as pool:
        list(pool.map(one, range(n)))
    return out  # type: ignore[return-value]
