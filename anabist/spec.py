"""The specification table (specs/table.csv) and checking measured figures against it.

Each row has a bound: ``min`` (measured >= limit), ``max`` (measured <= limit) or ``note``
(reported, not judged). A lab measures figures per corner and per view (schematic,
C-extracted, RC-extracted); a row passes when every one of its measurements is within the
limit, and its margin is the worst one's distance to the limit (positive = inside).
"""

from __future__ import annotations

import csv
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import AnabistError, SPECS

TABLE = SPECS / "table.csv"
COLUMNS = ("id", "release", "block", "parameter", "condition", "brief", "limit", "unit", "bound", "asks",
           "reason")
BOUNDS = ("min", "max", "note")
# ``asks``: the weakest view whose measurement counts for the row. ``any``: every view a lab
# grades (schematic, transistor, extracted, ...) except an estimate; ``layout``: only the drawn
# and extracted cell (an area from a device-area estimate does not count).
ASKS = {"any": None, "layout": ("layout", "pex_c", "pex_rc")}
WEAK_VIEWS = ("estimate",)


@dataclass(frozen=True)
class Row:
    id: str
    release: str
    block: str
    parameter: str
    condition: str
    brief: str       # the brief's own figure, printed beside the limit forever ("" if the row is ours)
    limit: float     # NaN for note rows
    unit: str
    bound: str
    asks: str        # the weakest view that counts (ASKS)
    reason: str

    def passes(self, value: float | None) -> bool:
        if self.bound == "note":
            return value is not None and math.isfinite(value)
        if value is None or not math.isfinite(value):
            return False
        return value >= self.limit if self.bound == "min" else value <= self.limit

    def margin(self, value: float) -> float:
        if self.bound == "min":
            return value - self.limit
        if self.bound == "max":
            return self.limit - value
        return math.nan

    def counts(self, m: "Measurement") -> bool:
        """Whether a measurement is in a view this row accepts (an estimate never is)."""
        views = ASKS[self.asks]
        return m.view not in WEAK_VIEWS and (views is None or m.view in views)

    def meets_brief(self, value: float | None) -> bool:
        """Whether a value meets the brief's own figure (rows without one: True)."""
        if not self.brief or self.bound == "note":
            return True
        if value is None or not math.isfinite(value):
            return False
        b = float(self.brief)
        return value >= b if self.bound == "min" else value <= b

    @property
    def limit_text(self) -> str:
        if self.bound == "note":
            return "noted"
        return f"{'>=' if self.bound == 'min' else '<='} {self.limit:g}"


def load(path: Path = TABLE) -> dict[str, Row]:
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise AnabistError(f"{path}: columns must be {', '.join(COLUMNS)}")
        rows = {}
        for n, r in enumerate(reader, start=2):
            if r["bound"] not in BOUNDS:
                raise AnabistError(f"{path}:{n}: bound '{r['bound']}' is not one of {BOUNDS}")
            if r["asks"] not in ASKS:
                raise AnabistError(f"{path}:{n}: asks '{r['asks']}' is not one of {tuple(ASKS)}")
            if r["id"] in rows:
                raise AnabistError(f"{path}:{n}: row id '{r['id']}' is repeated")
            try:
                limit = math.nan if r["bound"] == "note" else float(r["limit"])
            except ValueError:
                raise AnabistError(f"{path}:{n}: limit '{r['limit']}' is not a number") from None
            rows[r["id"]] = Row(**{**r, "limit": limit})
    return rows


def block_rows(block: str, table: dict[str, Row] | None = None) -> list[Row]:
    table = load() if table is None else table
    return [r for r in table.values() if r.block == block]


# ---------------------------------------------------------------- measuring and checking
@dataclass
class Measurement:
    row: str                   # row id
    value: float | None        # None (or NaN) when it could not be measured
    corner: str = "tt"         # corner name, "mc(30)", "layout", ...
    view: str = "schematic"    # schematic | pex_c | pex_rc | layout
    detail: str = ""           # why it is missing, or what the figure is (e.g. "at 2.4 GHz")

    @property
    def valid(self) -> bool:
        return self.value is not None and math.isfinite(self.value)


@dataclass
class Verdict:
    row: Row
    measurements: list[Measurement] = field(default_factory=list)

    @property
    def worst(self) -> Measurement | None:
        """The measurement furthest outside (or nearest to) the limit; a missing one first."""
        if not self.measurements:
            return None
        bad = [m for m in self.measurements if not m.valid]
        if bad:
            return bad[0]
        if self.row.bound == "note":
            return max(self.measurements, key=lambda m: abs(m.value))
        return min(self.measurements, key=lambda m: self.row.margin(m.value))

    @property
    def passed(self) -> bool:
        return bool(self.measurements) and all(self.row.passes(m.value) for m in self.measurements)

    @property
    def status(self) -> str:
        if not self.measurements:
            return "NOT MEASURED"
        if self.row.bound == "note":
            return "noted" if self.passed else "FAIL"
        return "pass" if self.passed else "FAIL"

    def span(self, view: str | None = None) -> tuple[float, float] | None:
        vals = [m.value for m in self.measurements if m.valid and (view is None or m.view == view)]
        return (min(vals), max(vals)) if vals else None


@dataclass
class Report:
    title: str
    verdicts: list[Verdict]
    refused: list[str] = field(default_factory=list)   # why no row could be graded, a line per cause

    @property
    def passed(self) -> bool:
        return not self.refused and all(v.passed for v in self.verdicts if v.row.bound != "note" or v.measurements)

    def failures(self) -> list[Verdict]:
        return [v for v in self.verdicts if not v.passed]

    def _cells(self, v: Verdict) -> list[str]:
        w = v.worst
        r = v.row
        if w is None:
            worst, margin, where = "-", "-", "not measured"
        elif not w.valid:
            worst, margin, where = "-", "-", w.detail or "could not be measured"
        else:
            worst = _fmt(w.value)
            margin = "" if r.bound == "note" else f"{r.margin(w.value):+.3g}"
            where = (w.corner if w.corner == w.view else f"{w.corner} {w.view}") + (f", {w.detail}" if w.detail else "")
        return [r.id, r.parameter, r.brief or "-", r.limit_text, r.unit, worst, margin, v.status, where]

    HEAD = ["row", "parameter", "brief", "limit", "unit", "worst", "margin", "status", "worst at / reason"]
    MAX_COLUMNS = 8     # per-corner columns in the terminal table (the full form has 45 corners)

    def columns(self) -> list[tuple[str, str]]:
        """(corner, view) pairs in the order measured."""
        seen = dict.fromkeys((m.corner, m.view) for v in self.verdicts for m in v.measurements if m.valid)
        return list(seen)

    def value_at(self, v: Verdict, col: tuple[str, str]) -> str:
        ms = [m for m in v.measurements if (m.corner, m.view) == col and m.valid]
        if not ms:
            return "-"
        pick = (max(ms, key=lambda m: abs(m.value)) if v.row.bound == "note"
                else min(ms, key=lambda m: v.row.margin(m.value)))
        return _fmt(pick.value)

    def text(self) -> str:
        """The terminal table; a reason that several rows share is printed once, below it
        (``see [1]``), and a design that could not be graded at all is its reasons alone."""
        if self.refused:
            lines = [self.title] + [f"  refused: {w}" for w in self.refused]
            lines.append(f"{self.title}: REFUSED ({len(self.refused)} reason{'s' if len(self.refused) > 1 else ''}; "
                         f"no row of {len(self.verdicts)} graded)")
            return "\n".join(lines)
        cols = self.columns()
        cols = cols if len(cols) <= self.MAX_COLUMNS else []
        views = {vw for _, vw in cols}
        names = [c if len(views) == 1 else f"{c} {vw}" for c, vw in cols]
        head = self.HEAD[:5] + names + self.HEAD[5:]
        cells = [self._cells(v) for v in self.verdicts]
        shared = [w for w, k in Counter(c[-1] for c, v in zip(cells, self.verdicts) if not v.passed).items()
                  if k > 1 and len(w) > 40]
        rows = [head]
        for v, c in zip(self.verdicts, cells):
            if not v.passed and c[-1] in shared:
                c[-1] = f"see [{shared.index(c[-1]) + 1}]"
            rows.append(c[:5] + [self.value_at(v, col) for col in cols] + c[5:])
        width = [max(len(r[i]) for r in rows) for i in range(len(head) - 1)]
        lines = [self.title]
        for n, r in enumerate(rows):
            lines.append("  ".join(c.ljust(w) for c, w in zip(r, width)) + "  " + r[-1])
            if n == 0:
                lines.append("  ".join("-" * w for w in width) + "  " + "-" * 17)
        lines += [f"[{i}] {w}" for i, w in enumerate(shared, start=1)]
        lines.append(f"{self.title}: {'PASS' if self.passed else 'FAIL'} "
                     f"({sum(v.passed for v in self.verdicts)}/{len(self.verdicts)} rows)")
        return "\n".join(lines)

    VIEWS = ("schematic", "pex_c", "pex_rc", "layout")    # the usual views, in this order

    def markdown(self) -> str:
        """One row per spec row: limit, brief, measured range per view (the usual views first,
        then any other a lab measures, e.g. an estimate), worst and margin."""
        seen = list(dict.fromkeys(m.view for v in self.verdicts for m in v.measurements if m.view != "-"))
        present = [vw for vw in self.VIEWS if vw in seen] + [vw for vw in seen if vw not in self.VIEWS]
        head = ["row", "parameter", "condition", "brief", "limit", "unit"] + \
               [f"{vw} (min..max)" for vw in present] + ["worst", "margin", "status"]
        out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for v in self.verdicts:
            c = self._cells(v)
            spans = []
            for vw in present:
                s = v.span(vw)
                spans.append("-" if s is None else (_fmt(s[0]) if s[0] == s[1] else f"{_fmt(s[0])} .. {_fmt(s[1])}"))
            r = v.row
            cells = [r.id, r.parameter, r.condition, r.brief or "-", r.limit_text, r.unit] + spans + [c[5], c[6], c[7]]
            out.append("| " + " | ".join(x.replace("|", "\\|") for x in cells) + " |")
        return "\n".join(out)


def _fmt(x: float) -> str:
    if x is None or not math.isfinite(x):
        return "-"
    return f"{x:.4g}"


def check(rows: list[Row], measurements: list[Measurement], title: str = "") -> Report:
    """Judge measurements against rows; a measurement for an unknown row is an error."""
    by_id = {r.id: Verdict(r) for r in rows}
    for m in measurements:
        if m.row not in by_id:
            raise AnabistError(f"measurement for row '{m.row}', which is not in {TABLE.name} for this block")
        by_id[m.row].measurements.append(m)
    return Report(title, list(by_id.values()))


# ---------------------------------------------------------------- the fixed table (Release 1 milestone)
LOCK = SPECS / "table.lock"


def lock_text(rows: dict[str, Row]) -> str:
    """The lock: every row's id, bound, limit and unit, and a digest of those lines."""
    import hashlib
    body = [f"{r.id},{r.bound},{'' if r.bound == 'note' else repr(r.limit)},{r.unit}" for r in rows.values()]
    digest = hashlib.sha256("\n".join(body).encode()).hexdigest()
    return ("# Fixed limits of specs/table.csv, written once by the Release 1 milestone (issue 5).\n"
            "# A limit changes only with a new milestone; tests/test_specs.py fails otherwise.\n"
            "# id,bound,limit,unit\n" + "\n".join(body) + f"\nsha256 {digest}\n")


def check_lock(rows: dict[str, Row], lock: Path = LOCK) -> list[str]:
    """Problems with the table against the lock: a pinned row removed or its limit, bound or
    unit changed, or the lock itself edited. Rows added after the lock are not pinned."""
    import hashlib
    text = lock.read_text().splitlines()
    body = [ln for ln in text if ln and not ln.startswith(("#", "sha256 "))]
    sha = next((ln.split()[1] for ln in text if ln.startswith("sha256 ")), "")
    problems = []
    if hashlib.sha256("\n".join(body).encode()).hexdigest() != sha:
        problems.append(f"{lock.name} was edited by hand (its digest does not match)")
    for ln in body:
        rid, bound, limit, unit = ln.split(",")
        r = rows.get(rid)
        if r is None:
            problems.append(f"{rid}: pinned row removed from the table")
            continue
        now = f"{r.bound},{'' if r.bound == 'note' else repr(r.limit)},{r.unit}"
        if now != f"{bound},{limit},{unit}":
            problems.append(f"{rid}: fixed at {bound} {limit} {unit}, the table now says {now.replace(',', ' ')}")
    return problems


# ---------------------------------------------------------------- release summary (README)
PRE_LAYOUT = ("schematic",)
POST_LAYOUT = ("pex_c", "pex_rc", "layout")


def release_table(reports: list[Report], release: str) -> str:
    """Markdown: every row of ``release`` graded in ``reports``, with the brief's figure, the
    fixed limit, and the worst measurement before layout (schematic, every corner and the
    Monte Carlo) and after it (C and RC extraction, and the layout's own rows)."""
    head = ["row", "parameter", "brief", "limit", "unit", "schematic worst (corners + MC)",
            "post-layout worst (C, RC)", "status"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def worst(v: Verdict, views) -> str:
        ms = [m for m in v.measurements if m.view in views]
        if not ms:
            return "-"
        bad = [m for m in ms if not m.valid]
        if bad:
            return "not measured"
        if v.row.bound == "note":
            w = max(ms, key=lambda m: abs(m.value))
        else:
            w = min(ms, key=lambda m: v.row.margin(m.value))
        return f"{_fmt(w.value)} ({w.corner if w.corner != w.view else w.view})"

    for rep in reports:
        for v in rep.verdicts:
            r = v.row
            if r.release != release:
                continue
            cells = [r.id, r.parameter, r.brief or "-", r.limit_text, r.unit, worst(v, PRE_LAYOUT),
                     worst(v, POST_LAYOUT), v.status]
            out.append("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    return "\n".join(out)


def replace_between(text: str, tag: str, body: str) -> str:
    """Replace what lies between ``<!-- tag:begin -->`` and ``<!-- tag:end -->``."""
    begin, end = f"<!-- {tag}:begin -->", f"<!-- {tag}:end -->"
    if begin not in text or end not in text:
        raise AnabistError(f"no '{begin}' ... '{end}' markers to write the {tag} table between")
    a = text.index(begin) + len(begin)
    b = text.index(end)
    return text[:a] + "\n" + body.rstrip() + "\n" + text[b:]
