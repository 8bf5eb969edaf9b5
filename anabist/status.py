"""The one list of figures not yet met, and cutting a release.

A grade of a lab's reference in the form CI grades (short form, default seeds) is kept in
``build/graded/<lab>.json`` with a fingerprint of everything that decides it (the lab's
folder, the anabist package, specs/table.csv). ``python -m anabist open`` reads those grades
and lists every row of specs/table.csv without a passing measurement in that form:

- not measured yet (no lab grades its block, or the lab gave the row no measurement);
- measured and failing;
- measured only in a view weaker than the row asks (``asks`` column: an area from an
  estimate where the row asks for the layout);
- passing its limit but not the brief's own figure;
- its lab not graded since its last change (``--stored``: the list says so; otherwise the lab
  is graded now).

``python -m anabist release N`` refuses, naming the rows, while the list holds a row of
release N or earlier; otherwise it writes the README's table of release N and tags
``release-N``.
"""

from __future__ import annotations

import hashlib
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import AnabistError, BUILD, ROOT
from . import spec

STORE = BUILD / "graded"
PACKAGE = Path(__file__).resolve().parent


# ---------------------------------------------------------------- stored grades
def fingerprint(lab) -> str:
    """Digest of what decides a lab's grade: its folder (but the generated datasheet and plots),
    the anabist package and the spec table."""
    h = hashlib.sha256()
    files = [p for p in sorted(lab.folder.rglob("*")) if p.is_file() and "__pycache__" not in p.parts
             and p.name != "datasheet.md" and p.suffix != ".png"]
    files += [p for p in sorted(PACKAGE.rglob("*")) if p.is_file() and "__pycache__" not in p.parts]
    files.append(spec.TABLE)
    for p in files:
        h.update(str(p.relative_to(ROOT)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()


def store(lab, report: spec.Report) -> Path:
    """Keep a reference grade of the CI form for ``open`` and ``release``."""
    STORE.mkdir(parents=True, exist_ok=True)
    out = STORE / f"{lab.name}.json"
    data = {"lab": lab.name, "fingerprint": fingerprint(lab), "title": report.title,
            "measurements": [{"row": m.row, "value": m.value if m.valid else None, "corner": m.corner,
                              "view": m.view, "detail": m.detail}
                             for v in report.verdicts for m in v.measurements]}
    out.write_text(json.dumps(data, indent=1))
    return out


def stored(lab) -> spec.Report | None:
    """The kept grade of a lab's reference, or None when there is none or the lab has changed."""
    path = STORE / f"{lab.name}.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if data.get("fingerprint") != fingerprint(lab):
        return None
    ms = [spec.Measurement(m["row"], m["value"], m["corner"], m["view"], m["detail"]) for m in data["measurements"]]
    return spec.check(lab.rows(), ms, data["title"])


# ---------------------------------------------------------------- the open list
@dataclass
class Open:
    row: spec.Row
    why: str


def open_rows(table: dict[str, spec.Row], reports: dict[str, spec.Report | None]) -> list[Open]:
    """Every row without a passing measurement in the graded form, with why.

    ``reports`` maps a block to its lab's grade (None: the lab was not graded); a block
    missing from it has no lab yet."""
    verdicts = {v.row.id: v for rep in reports.values() if rep for v in rep.verdicts}
    out = []
    for row in table.values():
        if row.block not in reports:
            out.append(Open(row, f"not measured yet: no lab grades block {row.block}"))
            continue
        if reports[row.block] is None:
            out.append(Open(row, "not graded since its lab last changed (make grade, or make test, grades it)"))
            continue
        v = verdicts[row.id]
        counted = [m for m in v.measurements if row.counts(m)]
        weak = sorted({m.view for m in v.measurements if not row.counts(m)})
        if not v.measurements:
            out.append(Open(row, "not measured yet: the lab's checker gives it no measurement"))
        elif not counted:
            out.append(Open(row, f"measured only as {', '.join(weak)}; the row asks for "
                                 f"{'the ' + row.asks if row.asks != 'any' else 'a simulated view'}"))
        elif not v.passed:
            w = v.worst
            got = "not measured" if not w.valid else f"{spec._fmt(w.value)} {row.unit}"
            out.append(Open(row, f"failing: worst {got} at {w.corner} {w.view} against {row.limit_text} {row.unit}"
                                 + (f" ({w.detail})" if w.detail else "")))
        else:
            miss = [m for m in counted if not row.meets_brief(m.value)]
            if miss:
                w = min(miss, key=lambda m: row.margin(m.value))
                out.append(Open(row, f"brief figure {row.brief} {row.unit} unmet: worst "
                                     f"{spec._fmt(w.value)} at {w.corner} {w.view} (limit {row.limit_text})"))
    return out


def text(rows: list[Open], form: str = "short") -> str:
    if not rows:
        return f"open: none (every row of specs/table.csv has a passing measurement in the {form} form)"
    lines = [f"open: {len(rows)} row(s) without a passing measurement in the {form} form (CI's); "
             "no release is cut while one of its release or earlier is here"]
    w = max(len(o.row.id) for o in rows)
    for o in sorted(rows, key=lambda o: (o.row.release, o.row.id)):
        lines.append(f"  {o.row.id:<{w}}  release {o.row.release}  {o.why}")
    return "\n".join(lines)


def reports(grade_missing: bool, quiet: bool = False) -> dict[str, spec.Report | None]:
    """Each landed lab's reference grade: the kept one when current, else graded now (or None)."""
    from . import lab as labs
    out = {}
    for lab in labs.all_labs():
        rep = stored(lab)
        if rep is None and grade_missing:
            print(f"grading {lab.name} (short form) for the open list ...", file=sys.stderr, flush=True)
            rep, _ = lab.grade(quiet=quiet)
        out[lab.block] = rep
    return out


# ---------------------------------------------------------------- releases
def release(n: int, grade_missing: bool = True, tag: bool = True, readme: Path | None = None) -> str:
    """Write the README's table of release ``n`` and tag ``release-n``; refuse while the open
    list holds a row of release ``n`` or earlier."""
    table = spec.load()
    if str(n) not in {r.release for r in table.values()}:
        raise AnabistError(f"no row of specs/table.csv belongs to release {n}")
    reps = reports(grade_missing)
    blocking = [o for o in open_rows(table, reps) if int(o.row.release) <= n]
    if blocking:
        why: dict[str, list[str]] = {}
        for o in blocking:
            why.setdefault(o.why, []).append(o.row.id)
        raise AnabistError(f"release {n} refused: {len(blocking)} open row(s) of release {n} or earlier: "
                           + "; ".join(f"{', '.join(ids)} ({w})" for w, ids in why.items()))
    readme = readme or ROOT / "README.md"
    body = spec.release_table([r for r in reps.values() if r], str(n))
    text_ = readme.read_text()
    if f"<!-- release-{n}:begin -->" not in text_:
        text_ = text_.rstrip() + f"\n\n## Release {n}\n\n<!-- release-{n}:begin -->\n<!-- release-{n}:end -->\n"
    readme.write_text(spec.replace_between(text_, f"release-{n}", body))
    if tag:
        git = ["git", "-C", str(ROOT)]
        subprocess.run(git + ["add", str(readme)], check=True)
        if subprocess.run(git + ["diff", "--cached", "--quiet"]).returncode:
            subprocess.run(git + ["commit", "-q", "-m", f"Release {n}: README table from measurements"], check=True)
        p = subprocess.run(git + ["tag", f"release-{n}"], capture_output=True, text=True)
        if p.returncode:
            raise AnabistError(f"git tag release-{n}: {p.stderr.strip()}")
    return f"release {n}: README table written" + (f", tagged release-{n}" if tag else "")

