"""The Magic Tcl writer every layout script uses (labs' references, templates and students).

A layout script is Python that returns the body of a Magic Tcl script; ``Tcl`` collects its
lines: rectangles of a layer (``box``, ``hwire``, ``vwire``), via stacks (``via``), devices
from the kit's own generators (``device``), pins (``pin``), and the two structures a mixed-
signal block needs again and again, one function each:

- ``guard_ring``: a closed ring of substrate taps (p+ in the p substrate, tied to ground) or
  of n-well taps (n+ in an n-well, tied to the supply) around a rectangle, with its contacts,
  local interconnect and a metal1 strap;
- ``shield``: a grounded metal plate (metal2 or metal3 by default) over a rectangle, with
  vias down to a ground strap where the caller says.

``Fet``, ``Res`` and ``Mim`` give the geometry the kit's generators draw (stripe, contact and
pad positions of a transistor, resistor or MiM placed at a point), so that a script wires to
them without guessing.

Layout scripts import it as ``from anabist.drawing import Tcl`` (the rules let a student's
layout.py import this module). Coordinates are um; every rectangle is written with three
decimals (Magic's sky130 grid is 5 nm).
"""

from __future__ import annotations

VIA = {"via1": 0.26, "via2": 0.28, "via3": 0.32}   # cut sizes, um
PAD = 0.5             # metal pad around a via for metal2..metal4
PROCS = (
    "proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }",
    "proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }",
    "proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; "
    "paint $layer; label $name c $layer; port make $idx }",
)

# Tap rings (Magic sky130 layer names and the rules they are drawn to):
#   tap (psubdiff / nsubdiff) 0.41 um wide here, licon 0.17 square on a 0.51 um pitch
#   (licon.1, .2), tap enclosure of licon 0.12 in one direction (licon.7), li 0.17 min width,
#   mcon 0.17 square (ct.1) enclosed by metal1 0.03/0.06 (m1.4, m1.5), n-well enclosing the
#   n+ tap by 0.18 (nwell.5a... "difftap.10") -- DRC confirms each ring drawn here.
TAP_W = 0.41          # tap stripe width (licon 0.17 + 2 x 0.12)
LICON = 0.17
PITCH_CT = 0.51       # contact pitch along a ring side
NWELL_ENC = 0.18      # n-well beyond an n+ tap


# ---------------------------------------------------------------- the kit generators' geometry
# Read from Magic 8.3.629's sky130A device generators (magic::gencell_makecell); the labs'
# DRC and LVS confirm it.
class Fet:
    """nfet_01v8 (or, ``p=True``, pfet_01v8) from the generator, centred at (x, y): stripe and
    gate-contact positions. l = 0.15: gate contacts alternate bottom (even fingers) / top
    (odd); l >= 0.5 with ``botc 0``: every finger contacted on top and the stripes shifted
    down by 0.155 (nfet) or 0.18 (pfet)."""

    def __init__(self, x: float, y: float, w: float, l: float, nf: int, p: bool = False):
        self.x, self.y, self.w, self.l, self.nf = x, y, w, l, nf
        self.alt = l < 0.3
        self.pitch = 0.48 if self.alt else l + 0.29
        self.sx = [x + (i - nf / 2) * self.pitch for i in range(nf + 1)]          # S/D stripes
        self.gx = [x + (k - (nf - 1) / 2) * self.pitch for k in range(nf)]        # gate fingers
        shift = 0.0 if self.alt else (-0.18 if p else -0.155)
        self.s_lo, self.s_hi = y - w / 2 + shift, y + w / 2 + shift             # stripe extent
        self.ring_x = nf * self.pitch / 2 + 0.655                                # li ring, half
        if self.alt:
            self.g_top, self.g_bot = y + w / 2 + 0.275, y - w / 2 - 0.275        # contact rows
            self.bar = w / 2 + 0.785                                             # ring m1 bar centre
            self.half_h = w / 2 + 0.995
        else:
            self.g_top, self.g_bot = y + w / 2 + (0.14 if p else 0.12), None
            self.bar = w / 2 + 0.63
            self.half_h = w / 2 + 0.84
        self.half_w = self.ring_x + 0.125


class Res:
    """res_high_po_<width> of length l, turned 90 degrees clockwise, centred at (x, y): the
    original bottom terminal is on the left, the top one on the right; ``viagl`` puts the
    guard ring's metal1 bar on top, ``viagr`` at the bottom."""

    def __init__(self, x: float, y: float, width: float, l: float):
        self.x, self.y, self.width, self.l = x, y, width, l
        self.cell = (2 * (width / 2 + 0.775), 2 * (l / 2 + 2.855))               # unrotated w, h
        self.pad_c = l / 2 + 1.0                                                 # pad centre, from x
        self.left, self.right = x - self.pad_c, x + self.pad_c
        self.bar = width / 2 + 0.565                                             # ring bar centre, from y
        self.bar_x = l / 2 + 2.62                                                # ring bar half length
        self.half_w, self.half_h = l / 2 + 2.855, width / 2 + 0.775


class Mim:
    """cap_mim_m3_1 w x l centred at (x, y): metal3 bottom plate, capm and metal4 top plate."""

    def __init__(self, x: float, y: float, w: float, l: float):
        self.x, self.y, self.w, self.l = x, y, w, l
        self.m3 = (x - w / 2 - 0.93, y - l / 2 - 0.2, x + w / 2 + 0.93, y + l / 2 + 0.2)
        self.capm = (x - w / 2 - 0.73, y - l / 2, x + w / 2 - 0.73, y + l / 2)
        self.m4 = (x - w / 2 - 0.535, y - l / 2 + 0.195, x + w / 2 - 0.925, y + l / 2 - 0.195)


class Tcl:
    def __init__(self):
        self.lines: list[str] = list(PROCS)
        self.names: list[str] = []

    def say(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float, note: str = "") -> None:
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"pb {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}" + (f" ;# {note}" if note else ""))

    def hwire(self, layer: str, x1: float, x2: float, y: float, w: float, note: str = "") -> None:
        x1, x2 = sorted((x1, x2))
        self.box(layer, x1 - w / 2, y - w / 2, x2 + w / 2, y + w / 2, note)

    def vwire(self, layer: str, x: float, y1: float, y2: float, w: float, note: str = "") -> None:
        y1, y2 = sorted((y1, y2))
        self.box(layer, x - w / 2, y1 - w / 2, x + w / 2, y2 + w / 2, note)

    def via(self, x: float, y: float, lo: int, hi: int, note: str = "", m1pad: tuple = (0.4, 0.4)) -> None:
        """A via stack from metal<lo> to metal<hi> (1..4) centred at (x, y), with pads."""
        for k in range(lo, hi + 1):
            wx, wy = m1pad if k == 1 else (PAD, PAD)
            self.box(f"metal{k}", x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2, note)
        for k in range(lo, hi):
            s = VIA[f"via{k}"] / 2
            self.box(f"via{k}", x - s, y - s, x + s, y + s, note)

    def device(self, var: str, gen: str, x: float, y: float, rotate: tuple | None = None, **kw) -> None:
        """Place a generated device centred at (x, y). ``rotate=(w, h)``: turn it 90 degrees
        clockwise (Magic keeps the lower-left corner of the w x h cell, so place it offset)."""
        args = " ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}" for k, v in kw.items())
        self.lines.append(f"set {var} [magic::gencell_makecell sky130::{gen} {args}]")
        if rotate:
            w, h = rotate
            x, y = x + w / 2 - h / 2, y + h / 2 - w / 2
        self.lines.append(f"set i{var} [place ${var} {x:.3f} {y:.3f}]")
        if rotate:
            self.lines.append(f"select cell $i{var}; rotate 90")
        self.names.append(var)

    def pin(self, name: str, layer: str, x1, y1, x2, y2, idx: int) -> None:
        self.lines.append(f"pin {name} {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} {idx}")

    def text(self, cell: str, names: list[str] | None = None) -> str:
        """The Tcl body: the generated children first (makecell loads them), then the top cell
        is loaded and edited, and each device instance gets its SPICE name (``names``: in this
        order; the order the devices were placed by default)."""
        makes = [ln for ln in self.lines if ln.startswith("set ") and "gencell_makecell" in ln]
        rest = [ln for ln in self.lines if ln not in makes]
        ident = [f"select cell $i{n}; identify {n}" for n in (self.names if names is None else names)]
        return "\n".join(self.lines[:len(PROCS)] + makes + [f"load {cell}"] + rest[len(PROCS):] + ident) + "\n"

    # ------------------------------------------------------------ structures
    def guard_ring(self, kind: str, x1: float, y1: float, x2: float, y2: float, note: str = "") -> dict:
        """A closed tap ring whose inner edge is the rectangle (x1, y1)-(x2, y2).

        ``kind="p"``: p+ substrate taps (psubdiff), to be tied to ground; ``kind="n"``: n+ taps
        (nsubdiff) in an n-well that covers the ring and everything inside it, to be tied to
        the supply. Each side: the tap stripe, licon contacts on a 0.51 um pitch, local
        interconnect over them, mcon contacts and a metal1 strap over the whole ring. Returns
        the ring's outer rectangle and the metal1 strap's centre lines (``x_left``,
        ``x_right``, ``y_bottom``, ``y_top``), where the caller lands its ground or supply."""
        if kind not in ("p", "n"):
            raise ValueError("guard_ring kind is 'p' (substrate taps) or 'n' (n-well taps)")
        tap = "psubdiff" if kind == "p" else "nsubdiff"
        cont = "psubdiffcont" if kind == "p" else "nsubdiffcont"
        w = TAP_W
        ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
        what = note or f"{kind}-tap guard ring"
        if kind == "n":
            self.box("nwell", ox1 - NWELL_ENC, oy1 - NWELL_ENC, ox2 + NWELL_ENC, oy2 + NWELL_ENC, f"{what}: n-well")
        sides = {"bottom": (ox1, oy1, ox2, y1), "top": (ox1, y2, ox2, oy2),
                 "left": (ox1, y1, x1, y2), "right": (x2, y1, ox2, y2)}
        for name, (a, b, c, d) in sides.items():
            self.box(tap, a, b, c, d, f"{what}: {name} tap")
            self.box("locali", a, b, c, d, f"{what}: {name} li")
            self.box("metal1", a, b, c, d, f"{what}: {name} metal1 strap")
        # contacts: along each side, centred in the stripe, corners shared by bottom/top rows
        s = LICON / 2
        for name, (a, b, c, d) in sides.items():
            horizontal = name in ("bottom", "top")
            length = (c - a) if horizontal else (d - b)
            n = max(1, int((length - 2 * 0.12 - LICON) // PITCH_CT) + 1)
            span = (n - 1) * PITCH_CT
            mid = ((a + c) / 2, (b + d) / 2)
            for k in range(n):
                off = -span / 2 + k * PITCH_CT
                cx, cy = (mid[0] + off, mid[1]) if horizontal else (mid[0], mid[1] + off)
                self.box(cont, cx - s, cy - s, cx + s, cy + s, f"{what}: licon")
                self.box("viali", cx - s, cy - s, cx + s, cy + s, f"{what}: mcon")
        return {"outer": (ox1, oy1, ox2, oy2), "x_left": x1 - w / 2, "x_right": x2 + w / 2,
                "y_bottom": y1 - w / 2, "y_top": y2 + w / 2}

    def matched_row(self, fingers: str, devs: dict[str, dict], p: bool, w: float, l: float,
                    x0: float, y: float, pitch: float = 1.4, strip: float = 0.8) -> dict:
        """Single-finger transistors side by side in the order of ``fingers`` (e.g.
        ``"DABBAABBAD"``: A and B interdigitated, a dummy D at each end), each its own
        generated device (``devs[letter]["name"]`` and a finger index name the instance, so
        LVS sees them in parallel: give the schematic each device's total width and the
        dummies as devices too). ``devs[letter]`` names its nets ``g``, ``d``, ``s``; each
        finger's source is its left stripe, its drain the right one (every finger the same
        way round). Gates are wired up to one metal2 strip per gate net above the row, drains
        and sources down to one metal2 strip per net below it. Returns each net's strip
        (``y``), the row's extent (``x1``, ``x2``, ``y1``, ``y2`` of the devices) and the
        strips' span (``top``, ``bottom``) for a guard ring around them."""
        gen = "sky130_fd_pr__pfet_01v8" if p else "sky130_fd_pr__nfet_01v8"
        extra = {} if l < 0.3 else {"botc": 0}
        n = len(fingers)
        xs = [x0 + k * pitch for k in range(n)]
        f0 = Fet(0.0, y, w, l, 1, p=p)
        if f0.alt:
            raise ValueError("matched_row draws l >= 0.3 um (gate contacts on top)")
        gates = sorted({devs[c]["g"] for c in fingers})
        below = sorted({devs[c][k] for c in fingers for k in ("d", "s")} - set(gates))
        below += [g for g in gates if any(devs[c]["d"] == g or devs[c]["s"] == g for c in fingers)]
        g_y = {net: f0.g_top + 0.6 + k * strip for k, net in enumerate(gates)}
        b_y = {net: f0.s_lo - 0.6 - k * strip for k, net in enumerate(below)}
        lo, hi = xs[0] - 0.6, xs[-1] + 0.6
        for net, yy in list(g_y.items()) + list(b_y.items()):
            self.hwire("metal2", lo, hi, yy, 0.3, f"{net}: strip")
        count: dict[str, int] = {}
        for x, c in zip(xs, fingers):
            d = devs[c]
            k = count[c] = count.get(c, -1) + 1
            self.device(f"{d['name']}_{k}", gen, x, y, w=w, l=l, nf=1, guard=0, **extra)
            self.vwire("metal1", x, f0.g_top, g_y[d["g"]], 0.26, f"{d['g']}: gate")
            self.via(x, g_y[d["g"]], 1, 2, f"{d['g']}: gate", m1pad=(0.32, 0.4))
            for sx, net in ((x - f0.pitch / 2, d["s"]), (x + f0.pitch / 2, d["d"])):
                self.vwire("metal1", sx, f0.s_lo + 0.1, b_y[net], 0.23, f"{net}: stripe")
                self.via(sx, b_y[net], 1, 2, net, m1pad=(0.32, 0.4))
        # a net with a strip above and one below (a dummy's gate on its rail): joined on metal3
        # right of the row
        for k, net in enumerate(sorted(set(g_y) & set(b_y))):
            xj = hi + 0.6 + k * strip
            for yy in (g_y[net], b_y[net]):
                self.hwire("metal2", hi, xj, yy, 0.3, f"{net}: to its other strip")
                self.via(xj, yy, 2, 3, net)
            self.vwire("metal3", xj, b_y[net], g_y[net], 0.3, f"{net}: strip to strip")
            hi = max(hi, xj + 0.25)
        return {"y": {**g_y, **b_y}, "x1": xs[0] - 0.55, "x2": xs[-1] + 0.55,
                "y1": f0.s_lo - 0.1, "y2": f0.g_top + 0.2, "left": lo, "right": hi,
                "top": max(g_y.values()) + 0.15, "bottom": min(b_y.values()) - 0.15}

    def shield(self, layer: str, x1: float, y1: float, x2: float, y2: float,
               ground: list[tuple[float, float]] = (), down_to: int = 1, note: str = "") -> None:
        """A grounded shield plate of ``layer`` (metal2..metal4) over (x1, y1)-(x2, y2), with a
        via stack down to metal<down_to> at each point of ``ground`` (where a ground strap
        runs below)."""
        if not layer.startswith("metal") or layer == "metal1":
            raise ValueError("a shield plate is metal2, metal3 or metal4")
        self.box(layer, x1, y1, x2, y2, note or "grounded shield")
        top = int(layer[-1])
        for gx, gy in ground:
            self.via(gx, gy, down_to, top, (note or "shield") + ": to ground")
