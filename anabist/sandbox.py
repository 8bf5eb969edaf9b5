"""Every tool run on a design runs inside a bubblewrap sandbox.

A student's design reaches ngspice (its netlists), Magic (the Tcl its layout script writes),
netgen (the extracted netlist) and Python (the layout script itself). Each of those runs as

    bwrap  (new mount, PID, IPC, UTS and network namespaces, no network at all)
      the whole filesystem read-only, a private /tmp, only the run folder writable,
      the process killed when its parent dies (--die-with-parent), in its own session
    setpriv  (as root: the unprivileged user 'nobody', no capabilities, no new privileges)
    prlimit  (limits by count: address space, file size, number of processes, no core files,
              and CPU seconds for a layout script)
    the tool

As root, bwrap needs no user namespace; 'nobody' makes the process limit count (the kernel
does not apply RLIMIT_NPROC to root) and keeps root-only files unreadable. Folders on the
way to what the tools read that 'nobody' could not enter (e.g. a Python under /root) are
covered by an empty tmpfs with the needed folder bound back read-only.

Grading a student's design refuses, in one line, where the sandbox cannot start (no bubblewrap,
no user namespaces); the reference may then be graded without it. ``ANABIST_SANDBOX=off``
turns it off for the reference only (``make bench`` measures what it costs).
"""

from __future__ import annotations

import contextlib
import functools
import os
import shutil
import signal
import stat
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import AnabistError, ROOT

NOBODY = 65534


@dataclass(frozen=True)
class Limits:
    address_space: int          # bytes
    file_size: int              # bytes, the largest file the run may write
    processes: int              # processes of the sandbox's user
    cpu_seconds: int = 0        # 0: none (the caller's time-out is the hang guard)

    def prlimit(self) -> list[str]:
        out = ["prlimit", f"--as={self.address_space}", f"--fsize={self.file_size}",
               f"--nproc={self.processes}", "--core=0"]
        if self.cpu_seconds:
            out.append(f"--cpu={self.cpu_seconds}:{self.cpu_seconds + 5}")     # SIGXCPU, then SIGKILL
        return out + ["--"]


# ngspice, Magic, netgen: the largest reference run (Lab 3's transistor-level FFT) stays
# under 1 GiB of memory and 100 MB of files.
TOOL = Limits(address_space=8 << 30, file_size=1 << 30, processes=256)
# a layout script computes text: 2 GiB, 64 MiB of output, 30 CPU seconds (the references
# take well under a second).
SCRIPT = Limits(address_space=2 << 30, file_size=64 << 20, processes=256, cpu_seconds=30)

_required = False           # grading a student's design: no run without the sandbox


@contextlib.contextmanager
def policy(student: bool):
    """While grading: ``student`` designs run only in the sandbox."""
    global _required
    before = _required
    _required = student
    try:
        if student:
            why = unavailable()
            if why:
                raise AnabistError(why)
        yield
    finally:
        _required = before


def _bwrap() -> str:
    """The bubblewrap binary (ANABIST_BWRAP names another, e.g. to test a machine without it)."""
    return os.environ.get("ANABIST_BWRAP", "bwrap")


def _switched_off() -> bool:
    return os.environ.get("ANABIST_SANDBOX", "on").lower() in ("off", "0", "no")


def unavailable() -> str | None:
    """Why a student's design cannot be graded here, or None."""
    if _switched_off():
        return ("ANABIST_SANDBOX=off: a student's design is graded only inside the sandbox "
                "(the switch is for the reference)")
    return _problem()


@functools.cache
def _problem() -> str | None:
    """Try the sandbox once: None when it starts, else one line saying why not."""
    for tool in (_bwrap(), "prlimit") + (("setpriv",) if os.geteuid() == 0 else ()):
        if not shutil.which(tool):
            pkg = {"prlimit": "util-linux", "setpriv": "util-linux"}.get(tool, "bubblewrap")
            return (f"the sandbox cannot start: no '{tool}' on PATH (Debian package {pkg}; make setup "
                    "installs it): student designs are not graded without it")
    with tempfile.TemporaryDirectory(prefix="anabist-sandbox-") as tmp:
        rw = Path(tmp)
        try:
            _prepare(rw)
            p = subprocess.run(_wrap(["true"], rw, TOOL, (), rw), capture_output=True, text=True,
                               timeout=60, stdin=subprocess.DEVNULL)
        except (OSError, subprocess.TimeoutExpired) as e:
            return f"the sandbox cannot start ({type(e).__name__}: {e}): student designs are not graded without it"
    if p.returncode:
        first = (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[0]
        return (f"the sandbox cannot start: bwrap says '{first}' (user namespaces off?): "
                "student designs are not graded without it")
    return None


def active() -> bool:
    """Whether tool runs go through the sandbox now."""
    if _switched_off():
        if _required:
            raise AnabistError(unavailable())
        return False
    if _problem():
        if _required:
            raise AnabistError(_problem())
        return False
    return True


def state() -> str:
    """One line for ``anabist check``."""
    if _switched_off():
        return "off (ANABIST_SANDBOX=off: the reference only)"
    why = _problem()
    if why:
        return why
    who = "as 'nobody', " if os.geteuid() == 0 else "in a user namespace, "
    return f"bubblewrap, {who}no network, read-only but the run folder, limits {_fmt(TOOL)}"


def _fmt(lim: Limits) -> str:
    return (f"{lim.address_space >> 30} GiB address space, {lim.file_size >> 20} MiB files, "
            f"{lim.processes} processes")


# ---------------------------------------------------------------- the command line
def command(argv: list[str], rw: Path, limits: Limits = TOOL, reads=(), cwd: Path | None = None) -> list[str]:
    """``argv`` wrapped to run in the sandbox with ``rw`` writable (``reads``: files outside
    the usual places it must read); the plain argv when the sandbox is not active (the
    reference only, see ``active``). Call it just before starting the run: it hands ``rw`` to
    the sandbox's user."""
    rw = Path(rw).resolve()
    if not active():
        return list(argv)
    _prepare(rw)
    return _wrap(argv, rw, limits, reads, Path(cwd or rw).resolve())


def run(argv: list[str], rw: Path, log: Path, limits: Limits = TOOL, timeout: float = 900,
        reads=()) -> int | None:
    """Run ``argv`` in the sandbox (``command``) in ``rw``, its output into the file ``log``;
    its exit code, or None when the time-out (a hang guard) killed it."""
    argv = command(argv, rw, limits, reads=reads)
    with open(log, "w") as out:
        p = subprocess.Popen(argv, cwd=rw, stdout=out, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            return p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            return None


def _prepare(rw: Path) -> None:
    """As root, hand the run folder to 'nobody' (it writes there and only there)."""
    if os.geteuid() != 0:
        return
    for root, dirs, files in os.walk(rw):
        os.chown(root, NOBODY, NOBODY)
        for f in files:
            with contextlib.suppress(FileNotFoundError):
                os.chown(os.path.join(root, f), NOBODY, NOBODY, follow_symlinks=False)


def _hidden_ancestor(path: Path) -> Path | None:
    """The first folder above ``path`` that 'nobody' cannot enter (root's own, mode 700)."""
    for a in list(reversed(path.parents))[1:] + [path]:
        try:
            mode = os.stat(a).st_mode
        except OSError:
            return None
        if stat.S_ISDIR(mode) and not mode & stat.S_IXOTH:
            return a
    return None


def _reads() -> list[Path]:
    """What every tool run reads: Python, the project, the kit, the tools."""
    out = {Path(sys.base_prefix).resolve(), Path(sys.prefix).resolve(), ROOT}
    for tool in ("ngspice", "magic", "netgen", "yosys", "prlimit", "setpriv"):
        w = shutil.which(tool)
        if w:
            out.add(Path(w).resolve().parent.parent)
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        out.add(Path(pdk_root).resolve())
    return sorted(out)


def _wrap(argv: list[str], rw: Path, limits: Limits, reads, cwd: Path) -> list[str]:
    root = os.geteuid() == 0
    cmd = [_bwrap(), "--die-with-parent", "--new-session",
           "--unshare-ipc", "--unshare-pid", "--unshare-net", "--unshare-uts", "--unshare-cgroup-try"]
    if not root:
        cmd.append("--unshare-user")
    cmd += ["--ro-bind", "/", "/", "--dev", "/dev", "--proc", "/proc", "--perms", "1777", "--tmpfs", "/tmp"]
    binds: list[tuple[Path, bool]] = [(p, False) for p in _reads()]
    binds += [(Path(p).resolve(), False) for p in reads]
    masks: set[Path] = set()
    if root:
        for p, _ in binds + [(rw, True)]:
            h = _hidden_ancestor(p)
            if h:
                masks.add(h)
    for m in sorted(masks, key=lambda p: len(p.parts)):
        cmd += ["--perms", "0755", "--tmpfs", str(m)]
    # bound back (after the masks and /tmp): what lies under a mask or under /tmp, then rw;
    # the folders bwrap makes on the way get mode 755 so that 'nobody' can pass
    covers = masks | {Path("/tmp")}
    made: set[Path] = set()

    def bind(p: Path, how: str) -> None:
        top = next((m for m in covers if m in p.parents), None)
        if top is None:
            if how == "--bind":
                cmd.extend([how, str(p), str(p)])
            return
        for d in reversed(p.parents):
            if top in d.parents and d not in made:
                cmd.extend(["--perms", "0755", "--dir", str(d)])
                made.add(d)
        cmd.extend([how, str(p), str(p)])

    for p, _ in sorted(binds, key=lambda b: len(b[0].parts)):
        if p.exists():
            bind(p, "--ro-bind")
    bind(rw, "--bind")
    cmd += ["--chdir", str(cwd),
            "--setenv", "HOME", "/tmp", "--setenv", "TMPDIR", "/tmp", "--setenv", "OMP_NUM_THREADS", "1"]
    if root:
        cmd += ["--", "setpriv", f"--reuid={NOBODY}", f"--regid={NOBODY}", "--clear-groups",
                "--inh-caps=-all", "--bounding-set=-all", "--no-new-privs"]
    return cmd + ["--"] + limits.prlimit() + list(argv)


def killed_by(returncode: int | None, limits: Limits) -> str | None:
    """A reader's words for a run the sandbox's limits stopped, from its exit status."""
    if returncode is None or 0 <= returncode <= 128:
        return None
    sig = -returncode if returncode < 0 else returncode - 128    # bwrap exits 128 + signal
    if sig not in signal.Signals._value2member_map_:
        return None
    if sig == signal.SIGXCPU:
        return f"used more than {limits.cpu_seconds} s of CPU (an endless loop?)"
    if sig == signal.SIGXFSZ:
        return f"wrote a file larger than {limits.file_size >> 20} MiB"
    if sig in (signal.SIGSEGV, signal.SIGBUS, signal.SIGABRT):
        return (f"crashed ({signal.Signals(sig).name}); out of the sandbox's "
                f"{limits.address_space >> 30} GiB of memory?")
    if sig == signal.SIGKILL:
        return "was killed (time-out or out of memory)"
    return f"was stopped by {signal.Signals(sig).name}"
