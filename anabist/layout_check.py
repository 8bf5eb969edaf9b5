"""Layout checks that LVS cannot make: guard rings and shields, read from the drawn geometry.

LVS compares devices and nets; a tap ring extracts as no device, so a ring with one side
missing, or tied to the wrong net, passes LVS. These checks read what Magic wrote (the
cell's .mag files, flattened) and what it extracted (the LVS netlist, for which device is
which), never the layout script's intentions:

- ``ring``: the devices whose gates are on given nets (e.g. a comparator's input pair) are
  enclosed by a closed ring of a tap layer (p+ substrate taps, or n+ taps in n-well), and the
  ring's node is the given net (Magic's own connectivity, ``getnode``). "Closed" is decided by
  a flood fill from the devices over a grid built from every rectangle edge: the fill must not
  reach the outside of the ring. An open ring is reported with the gap's coordinates.
- ``shield``: a metal plate on the given net covers a given rectangle (e.g. the space between
  a capacitor array's top plates and the logic) on a layer between the two.

Coordinates are um in the top cell.
"""

from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from . import AnabistError
from . import layout

UNIT = 0.005          # Magic's internal unit for sky130 (magscale 1 2): 5 nm
Rect = tuple[float, float, float, float]

TAPS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


# ---------------------------------------------------------------- geometry from .mag files
@dataclass
class Geometry:
    layers: dict[str, list[Rect]]        # flattened paint, um
    instances: dict[str, Rect]           # top cell's instances (their SPICE names): bounding boxes


def _mag(path: Path) -> tuple[dict[str, list[Rect]], list[tuple[str, str, tuple, Rect]]]:
    layers: dict[str, list[Rect]] = {}
    uses: list = []
    layer = None
    use = None
    for line in path.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "<<":
            layer = w[1] if w[1] not in ("end", "checkpaint", "properties", "labels") else None
        elif w[0] == "rect" and layer and use is None:
            layers.setdefault(layer, []).append(tuple(float(v) * UNIT for v in w[1:5]))
        elif w[0] == "use":
            use = [w[1], w[2] if len(w) > 2 else w[1], None, None]
        elif w[0] == "transform" and use is not None:
            use[2] = tuple(float(v) for v in w[1:7])
        elif w[0] == "box" and use is not None:
            use[3] = tuple(float(v) * UNIT for v in w[1:5])
            uses.append(tuple(use))
            use = None
    return layers, uses


def _apply(t: tuple, r: Rect) -> Rect:
    a, b, c, d, e, f = t
    pts = [(a * x + b * y + c * UNIT, d * x + e * y + f * UNIT) for x in (r[0], r[2]) for y in (r[1], r[3])]
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return (min(xs), min(ys), max(xs), max(ys))


def read(folder: Path, cell: str) -> Geometry:
    """The cell's paint, its children's flattened in, and its instances' bounding boxes."""
    cache: dict[str, tuple] = {}

    def flat(name: str) -> dict[str, list[Rect]]:
        if name not in cache:
            path = folder / f"{name}.mag"
            if not path.is_file():
                raise AnabistError(f"{cell}: Magic wrote no {name}.mag in {folder}")
            layers, uses = _mag(path)
            out = {k: list(v) for k, v in layers.items()}
            for child, _, t, _ in uses:
                for k, rs in flat(child).items():
                    out.setdefault(k, []).extend(_apply(t, r) for r in rs)
            cache[name] = out
        return cache[name]

    _, uses = _mag(folder / f"{cell}.mag")
    return Geometry(flat(cell), {inst: _apply(t, box) for _, inst, t, box in uses})


# ---------------------------------------------------------------- devices from the netlist
@dataclass
class Device:
    instance: str          # top-level instance (the SPICE name the layout gave it)
    model: str
    d: str
    g: str
    s: str
    b: str


def devices(netlist: str, top: str) -> list[Device]:
    """MOSFETs of the extracted (LVS) netlist with their top-level nets, one level of the
    generated device cells deep."""
    text = re.sub(r"\n\+", " ", netlist)
    subckts: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for line in text.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            subckts[cur] = ([p for p in w[2:] if "=" not in p], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0] in "Xx":
            subckts[cur][1].append([t for t in w if "=" not in t])
    if top not in subckts:
        raise AnabistError(f"no .subckt {top} in the extracted netlist")
    out = []
    for inst in subckts[top][1]:
        name, nodes, model = inst[0], inst[1:-1], inst[-1]
        if model in subckts:                      # a generated cell: map its ports to the top nets
            ports, lines = subckts[model]
            net = dict(zip(ports, nodes))
            for dev in lines:
                if "fet" in dev[-1]:
                    d, g, s, b = (net.get(n, f"{name}/{n}") for n in dev[1:5])
                    out.append(Device(name[1:] if name.startswith("XX") else name, dev[-1], d, g, s, b))
        elif "fet" in model:
            d, g, s, b = nodes[:4]
            out.append(Device(name, model, d, g, s, b))
    return out


# ---------------------------------------------------------------- enclosure
def _touch(a: Rect, b: Rect) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def components(rects: list[Rect]) -> list[list[Rect]]:
    """Groups of rectangles that touch or overlap (one drawn shape each)."""
    left = list(rects)
    out = []
    while left:
        group = [left.pop()]
        grow = True
        while grow:
            grow = False
            for r in left[:]:
                if any(_touch(r, g) for g in group):
                    group.append(r)
                    left.remove(r)
                    grow = True
        out.append(group)
    return out


def _bbox(rs: list[Rect]) -> Rect:
    return (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))


@dataclass
class Enclosure:
    closed: bool
    ring: Rect | None                  # the enclosing shape's bounding box
    gap: tuple[float, float] | None    # where the inside reaches out (an open ring)


def enclose(walls: list[Rect], target: Rect) -> Enclosure:
    """Whether the shape of ``walls`` around ``target`` closes around it (flood fill)."""
    around = [g for g in components(walls) if _contains(_bbox(g), target)]
    if not around:
        return Enclosure(False, None, None)
    ring = min(around, key=lambda g: (_bbox(g)[2] - _bbox(g)[0]) * (_bbox(g)[3] - _bbox(g)[1]))
    bb = _bbox(ring)
    m = 1.0
    xs = sorted({bb[0] - m, bb[2] + m, target[0], target[2]} | {v for r in ring for v in (r[0], r[2])})
    ys = sorted({bb[1] - m, bb[3] + m, target[1], target[3]} | {v for r in ring for v in (r[1], r[3])})
    nx, ny = len(xs) - 1, len(ys) - 1
    cx = [(xs[i] + xs[i + 1]) / 2 for i in range(nx)]
    cy = [(ys[j] + ys[j + 1]) / 2 for j in range(ny)]
    wall = [[any(r[0] <= cx[i] <= r[2] and r[1] <= cy[j] <= r[3] for r in ring) for j in range(ny)]
            for i in range(nx)]
    start = [(i, j) for i in range(nx) for j in range(ny)
             if target[0] <= cx[i] <= target[2] and target[1] <= cy[j] <= target[3] and not wall[i][j]]
    seen = set(start)
    todo = deque(start)
    while todo:
        i, j = todo.popleft()
        if i in (0, nx - 1) or j in (0, ny - 1):
            # out: the last cell inside the ring's box on the way is the gap
            gap = _gap(seen, wall, cx, cy, bb)
            return Enclosure(False, bb, gap)
        for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if 0 <= a < nx and 0 <= b < ny and not wall[a][b] and (a, b) not in seen:
                seen.add((a, b))
                todo.append((a, b))
    return Enclosure(True, bb, None)


def _contains(outer: Rect, inner: Rect) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


def _gap(seen, wall, cx, cy, bb) -> tuple[float, float]:
    """A filled grid cell on the ring's own outline: between two pieces of the ring."""
    edge = [(cx[i], cy[j]) for i, j in seen
            if bb[0] <= cx[i] <= bb[2] and bb[1] <= cy[j] <= bb[3]
            and (i + 1 >= len(cx) or not bb[0] <= cx[i + 1] <= bb[2] or i == 0 or not bb[0] <= cx[i - 1] <= bb[2]
                 or j + 1 >= len(cy) or not bb[1] <= cy[j + 1] <= bb[3] or j == 0 or not bb[1] <= cy[j - 1] <= bb[3])]
    pts = edge or [(cx[i], cy[j]) for i, j in seen]
    return min(pts, key=lambda p: (round(p[0], 3), round(p[1], 3)))


def _point(rects: list[Rect]) -> tuple[float, float]:
    """The centre of the largest rectangle: a point on that paint."""
    r = max(rects, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    return ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)


# ---------------------------------------------------------------- nodes (Magic's connectivity)
def nodes_at(folder: Path, cell: str, probes: list[tuple[float, float, str]], who: str = "") -> list[str]:
    """The node name Magic gives the paint of ``layer`` at each (x, y, layer) of the cell."""
    lines = [f"load {cell}"]
    for k, (x, y, layer) in enumerate(probes):
        lines += [f"select clear", f"box {x - 0.01:.3f}um {y - 0.01:.3f}um {x + 0.01:.3f}um {y + 0.01:.3f}um",
                  f"select area {layer}", f"puts \"NODE {k} [getnode]\""]
    log = layout.run_magic("\n".join(lines), folder, f"getnode_{cell}", who=who)
    got = dict(re.findall(r"^NODE (\d+) ?(.*)$", log, re.M))
    return [got.get(str(k), "").strip() for k in range(len(probes))]


# ---------------------------------------------------------------- the checks
@dataclass
class Check:
    name: str
    ok: bool
    text: str              # what was found: a closed ring on its net, or the gap's coordinates


def ring(folder: Path, cell: str, netlist: str, gates: tuple[str, ...], kind: str, net: str,
         name: str, who: str = "") -> Check:
    """The MOSFETs whose gates are on ``gates`` sit inside one closed ``kind`` tap ring
    ("p": substrate taps, "n": n-well taps) whose node is ``net``."""
    devs = [d for d in devices(netlist, cell) if d.g.lower() in {g.lower() for g in gates}]
    if not devs:
        return Check(name, False, f"no device with its gate on {', '.join(gates)} in the extracted netlist")
    geo = read(folder, cell)
    missing = [d.instance for d in devs if d.instance not in geo.instances]
    if missing:
        return Check(name, False, f"devices {', '.join(missing)} are not instances of the top cell")
    boxes = [geo.instances[d.instance] for d in devs]
    target = _bbox(boxes)
    walls = [r for layer in TAPS[kind] for r in geo.layers.get(layer, [])]
    enc = enclose(walls, target)
    what = f"{'p-tap' if kind == 'p' else 'n-tap'} ring around {', '.join(sorted({d.instance for d in devs}))}"
    if enc.ring is None:
        return Check(name, False, f"no {what.split(' around')[0]} encloses {', '.join(d.instance for d in devs)}")
    if not enc.closed:
        return Check(name, False, f"{what} is open: gap at ({enc.gap[0]:.2f}, {enc.gap[1]:.2f}) um")
    tap = [r for r in geo.layers.get(TAPS[kind][0], []) if _contains(enc.ring, r)]
    got = nodes_at(folder, cell, [(*_point(tap), TAPS[kind][0])], who=who)[0]
    if got.lower() != net.lower():
        return Check(name, False, f"{what} is closed but on net '{got or '?'}', not {net}")
    r = enc.ring
    return Check(name, True, f"{what}: closed, {r[2] - r[0]:.2f} x {r[3] - r[1]:.2f} um, on {net}")


def shield(folder: Path, cell: str, layer: str, area: Rect, net: str, name: str, who: str = "") -> Check:
    """A ``layer`` plate on ``net`` covers all of ``area``."""
    geo = read(folder, cell)
    plates = [g for g in components(geo.layers.get(layer, [])) if _overlap(_bbox(g), area)]
    covered = [g for g in plates if _covers(g, area)]
    if not covered:
        return Check(name, False, f"no {layer} plate covers ({area[0]:.2f}, {area[1]:.2f})-({area[2]:.2f}, "
                                  f"{area[3]:.2f}) um")
    got = nodes_at(folder, cell, [((area[0] + area[2]) / 2, (area[1] + area[3]) / 2, layer)], who=who)[0]
    if got.lower() != net.lower():
        return Check(name, False, f"the {layer} plate over the area is on net '{got or '?'}', not {net}")
    return Check(name, True, f"{layer} plate on {net} covers ({area[0]:.2f}, {area[1]:.2f})-({area[2]:.2f}, "
                             f"{area[3]:.2f}) um")


def capacitors(folder: Path, cell: str, ext_dir: str = "ext_lvs") -> list[tuple[float, float, str, str]]:
    """MiM capacitors drawn in the cell itself, from Magic's extraction (``device csubckt``
    records of the .ext file): position (um) and the two terminals' nodes."""
    path = folder / ext_dir / f"{cell}.ext"
    if not path.is_file():
        raise AnabistError(f"{cell}: no extraction {path}")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r'^device csubckt (\S*cap_mim\S*) (-?\d+) (-?\d+) \S+ \S+ .*?"[^"]*" "([^"]*)" \S+ \S+ "([^"]*)"',
                     line)
        if m:
            out.append((int(m.group(2)) * UNIT, int(m.group(3)) * UNIT, m.group(4), m.group(5)))
    return out


def dummies(folder: Path, cell: str, active_net: str, dummy_net: str, name: str) -> Check:
    """Every row and every column of the capacitor array (those on ``active_net``) ends in a
    dummy (both plates on ``dummy_net``) on both sides, and the dummies close the array's
    four sides: each active unit has the same kind of neighbour all around."""
    caps = capacitors(folder, cell)
    act = [(x, y) for x, y, a, b in caps if active_net in (a, b)]
    dum = [(x, y) for x, y, a, b in caps if a == b == dummy_net]
    if not act:
        return Check(name, False, f"no capacitor on {active_net}")
    xs = {round(x, 2) for x, _ in act + dum}
    ys = {round(y, 2) for _, y in act + dum}
    kind = {(round(x, 2), round(y, 2)): "a" for x, y in act}
    kind.update({(round(x, 2), round(y, 2)): "d" for x, y in dum})
    missing = []
    for axis, (first, last, line) in enumerate((("left", "right", "row at y"), ("below", "above", "column at x"))):
        for v in sorted({round(p[1 - axis], 2) for p in act}):      # each row (axis 0) or column
            ends = [kind[k] for k in sorted(k for k in kind if k[1 - axis] == v)]
            missing += [f"{side} of the {line} = {v:.2f} um" for side, e in ((first, ends[0]), (last, ends[-1]))
                        if e != "d"]
    if missing:
        return Check(name, False, f"no dummy {missing[0]}" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return Check(name, True, f"{len(act)} units inside a ring of {len(dum)} dummies on {dummy_net} "
                             f"({len(xs)} x {len(ys)} grid), every row and column closed on both ends")


def _overlap(a: Rect, b: Rect) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _covers(rects: list[Rect], area: Rect) -> bool:
    xs = sorted({area[0], area[2]} | {min(max(v, area[0]), area[2]) for r in rects for v in (r[0], r[2])})
    ys = sorted({area[1], area[3]} | {min(max(v, area[1]), area[3]) for r in rects for v in (r[1], r[3])})
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            x, y = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
            if xs[i + 1] > xs[i] and ys[j + 1] > ys[j] and not any(
                    r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                return False
    return True
