"""Layout of the self-test block (reference): Python that writes the Magic Tcl.

``tcl(params)`` draws cell ``st_amp`` (the interface), ``tcl_att(params)`` cell ``st_att`` (the
attenuator), with the kit's device generators (magic::gencell_makecell) and painted wiring.
``params`` are the ``.param`` values of self_test.spice (um), so the layout follows the
schematic.

st_amp is drawn as rows with a routing channel (um, origin at the lower left):

    y 55 ..  MiM row: CC1, CC2, the Miller and decoupling MiMs; both plates leave downwards on
             metal4 (the top plate from its own area, the bottom plate from the generator's
             metal4 strip on its right) and drop to the channel through via3 and via2
    y 45 ..  resistor row (turned 90 degrees, guard-ring bar below): pads go down on metal3
    y 20 ..  channel: one metal2 track per net, full width; the pins at its left end
    y  3 ..  transistor row: every device's source, drain and gate brought out on a metal2
             tab (sources low, drains high, gate bar on top) to its own metal3 column in the
             gap right of the device, up to its net's track
    y  0     vss rail (metal2: nfet and resistor guard rings), vdd rail below (metal2: the
             pfets' n-wells, reached by metal1 under the vss rail)

Every metal3 column and drop gets its own x (``Router``): a column ends at its net's track,
so two verticals at one x could meet. Device geometry (finger pitch l + 0.29, contact rows,
guard-ring bars, resistor pads, MiM plates) was read from Magic 8.3.629's sky130A generators;
the checker's DRC and LVS confirm it.
"""

from __future__ import annotations

VIA = {"via1": 0.26, "via2": 0.28, "via3": 0.32}
PAD = 0.5             # metal pad around a via for metal2..metal4
COL = 0.9             # pitch of metal3 columns
TRACK = 0.8           # pitch of the channel's metal2 tracks
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
RES35, MIM = "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__cap_mim_m3_1"


class Tcl:
    def __init__(self):
        self.lines: list[str] = [
            "proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }",
            "proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }",
            "proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; "
            "paint $layer; label $name c $layer; port make $idx }",
        ]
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

    def text(self, cell: str) -> str:
        # children are made first (makecell loads them), then the top cell is edited
        makes = [ln for ln in self.lines if ln.startswith("set ") and "gencell_makecell" in ln]
        rest = [ln for ln in self.lines if ln not in makes]
        ident = [f"select cell $i{n}; identify {n}" for n in self.names]
        return "\n".join(self.lines[:3] + makes + [f"load {cell}"] + rest[3:] + ident) + "\n"


# ---------------------------------------------------------------- generated device geometry
class Fet:
    """nfet/pfet_01v8 from the generator with ``botc 0`` (every gate contacted on top) and the
    guard ring's via bar at the bottom (``viagb``), l >= 0.5; placed so that its guard ring's
    bottom edge (locali) is at y0 and its left edge at x0."""

    def __init__(self, kind: str, x0: float, y0: float, w: float, l: float, nf: int):
        if l < 0.5:
            raise ValueError("this layout script draws transistors with l >= 0.5 um only")
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        p = kind == "p"
        self.pitch = l + 0.29
        self.li_x = nf * self.pitch / 2 + 0.655              # guard ring (locali), half width
        self.li_y = w / 2 + (0.74 if p else 0.715)          # and half height
        self.x, self.y = x0 + self.li_x, y0 + self.li_y     # centre
        shift = 0.18 if p else 0.155
        self.sx = [self.x + (i - nf / 2) * self.pitch for i in range(nf + 1)]        # S/D stripes
        self.gx = [self.x + (k - (nf - 1) / 2) * self.pitch for k in range(nf)]      # gate fingers
        self.s_lo, self.s_hi = self.y - w / 2 - shift, self.y + w / 2 - shift         # stripe extent
        self.g_y = self.y + w / 2 + (0.14 if p else 0.12)    # gate contact row (centre)
        self.g_hw = l / 2 - 0.02                               # half width of a gate contact's metal1
        self.bar_y = self.y - w / 2 - (0.655 if p else 0.63)  # guard-ring bar (metal1), centre
        self.bar_hx = self.li_x - 0.11
        self.top = self.y + self.li_y
        self.right = self.x + self.li_x
        self.well = 0.18                                      # n/pwell beyond the ring


class Res:
    """res_high_po_0p35 of length l, turned 90 degrees clockwise, guard-ring bar below
    (``viagr``), placed with its ring's lower left corner (locali) at (x0, y0): the original
    bottom terminal is on the left, the top one on the right."""

    def __init__(self, x0: float, y0: float, l: float):
        self.l = l
        self.cell = (2 * (0.35 / 2 + 0.775), 2 * (l / 2 + 2.855))    # unrotated w, h of the cell
        self.half_w, self.half_h = l / 2 + 2.73, 0.825               # ring (locali), rotated
        self.x, self.y = x0 + self.half_w, y0 + self.half_h
        self.pad_c = l / 2 + 1.0
        self.left, self.right = self.x - self.pad_c, self.x + self.pad_c
        self.bar_y = self.y - 0.74                                   # ring bar (metal1), centre
        self.bar_hx = l / 2 + 2.62
        self.top = self.y + self.half_h


class Mim:
    """cap_mim_m3_1 w x l centred at (x, y): metal3 bottom plate, capm, metal4 top plate and
    the bottom plate's metal4 strip (through via3) on the right."""

    def __init__(self, x: float, y: float, w: float, l: float):
        self.x, self.y, self.w, self.l = x, y, w, l
        self.m3 = (x - w / 2 - 0.93, y - l / 2 - 0.2, x + w / 2 + 0.93, y + l / 2 + 0.2)
        self.m4 = (x - w / 2 - 0.535, y - l / 2 + 0.195, x + w / 2 - 0.925, y + l / 2 - 0.195)
        self.strip_x = x + w / 2 + 0.67                               # bottom plate's metal4 strip
        self.strip_y = (y - l / 2 - 0.14, y + l / 2 + 0.14)


# ---------------------------------------------------------------- routing
class Router:
    """The channel: one metal2 track per net (y by net), and the metal3 verticals down or up
    to it, each at its own x."""

    def __init__(self, t: Tcl, nets: list[str], y0: float):
        self.t, self.y0 = t, y0
        self.track = {n: y0 + TRACK * k for k, n in enumerate(nets)}
        self.top = y0 + TRACK * (len(nets) - 1)
        self.used: list[float] = []
        self.xmin, self.xmax = {}, {}

    def free(self, x: float) -> bool:
        return all(abs(x - u) >= COL - 1e-9 for u in self.used)

    def take(self, x: float) -> float:
        if not self.free(x):
            raise ValueError(f"metal3 column at x = {x:.3f} collides with another")
        self.used.append(x)
        return x

    def near(self, lo: float, hi: float, prefer: float) -> float:
        """A free column x in [lo, hi], nearest to prefer."""
        k = 0
        while True:
            for x in (prefer + k * 0.05, prefer - k * 0.05):
                if lo <= x <= hi and self.free(x):
                    return self.take(x)
            k += 1
            if prefer + k * 0.05 > hi and prefer - k * 0.05 < lo:
                raise ValueError(f"no free metal3 column in {lo:.2f} .. {hi:.2f}")

    def land(self, net: str, x: float, y_from: float, note: str) -> None:
        """A metal3 vertical from y_from (a via2 pad there is the caller's) to the net's track."""
        y = self.track[net]
        self.t.vwire("metal3", x, y_from, y, 0.3, f"{net}: {note}")
        self.t.via(x, y, 2, 3, f"{net}: {note} on its track")
        self.xmin[net] = min(self.xmin.get(net, x), x)
        self.xmax[net] = max(self.xmax.get(net, x), x)

    def draw_tracks(self, x_left: float) -> None:
        for net, y in self.track.items():
            if net in self.xmax:
                self.t.hwire("metal2", x_left, self.xmax[net], y, 0.3, f"{net}: track")


# ---------------------------------------------------------------- st_amp
NETS = ["vdd", "vss", "ib", "vb1", "vb2", "d1b", "v1m", "inm", "ino", "sm", "so", "x", "y", "az1", "az2", "n1", "t1",
        "t4", "t16", "t1c", "d11", "d12", "o1", "t4n", "t16n", "z", "n2", "t2c", "d21", "d22", "out"]
PINS = ["inm", "ino", "sm", "so", "az1", "az2", "t1", "t4", "t16", "out", "vdd", "vss", "ib"]


def fets(p: dict) -> list[tuple]:
    """(name, kind, finger width, l, fingers, source, gate, drain) as in self_test.spice."""
    sw = (p["wsw"], p["lsw"], 1)
    return [
        ("XSM", "n", *sw, "x", "sm", "inm"), ("XSO", "n", *sw, "x", "so", "ino"),
        ("XAZ1", "n", *sw, "vb1", "az1", "y"),
        ("XB", "p", p["wpb"], p["lb"], 1, "vdd", "ib", "ib"),
        ("XV1", "p", p["wpb"] / 2, p["lb"], 1, "vdd", "ib", "vb1"),
        ("XV2", "p", p["wpb"] / 2, p["lb"], 1, "vdd", "ib", "vb2"),
        ("XV1B", "p", p["wv1b"], p["lb"], 1, "vdd", "ib", "d1b"), ("XS1B", "n", *sw, "vb1", "t1", "d1b"),
        ("XS4B", "n", *sw, "vss", "t4", "d1b"), ("XS6B", "n", *sw, "vss", "t16", "d1b"),
        ("XS16", "n", *sw, "v1m", "t16", "vb1"),
        ("XA1T", "p", p["w1t"] / p["nf1t"], p["lb"], int(p["nf1t"]), "vdd", "ib", "t1c"),
        ("XA11", "p", p["w1p"] / p["nf1p"], p["l1p"], int(p["nf1p"]), "t1c", "n1", "d11"),
        ("XA12", "p", p["w1p"] / p["nf1p"], p["l1p"], int(p["nf1p"]), "t1c", "y", "d12"),
        ("XA13", "n", p["w1n"], p["l1n"], 1, "vss", "d11", "d11"),
        ("XA14", "n", p["w1n"], p["l1n"], 1, "vss", "d11", "d12"),
        ("XA15", "n", p["w1s"] / p["nf1s"], p["l1s"], int(p["nf1s"]), "vss", "d12", "o1"),
        ("XA16", "p", p["w1l"] / p["nf1l"], p["lb"], int(p["nf1l"]), "vdd", "ib", "o1"),
        ("XT1", "n", *sw, "n1", "t1", "o1"), ("XT4", "n", *sw, "n1", "t4", "t4n"),
        ("XT16", "n", *sw, "n1", "t16", "t16n"),
        ("XAZ2", "n", *sw, "vb2", "az2", "z"),
        ("XA2T", "p", p["w2t"] / p["nf2t"], p["lb"], int(p["nf2t"]), "vdd", "ib", "t2c"),
        ("XA21", "p", p["w2p"] / p["nf2p"], p["l2p"], int(p["nf2p"]), "t2c", "n2", "d21"),
        ("XA22", "p", p["w2p"] / p["nf2p"], p["l2p"], int(p["nf2p"]), "t2c", "z", "d22"),
        ("XA23", "n", p["w2n"], p["l2n"], 1, "vss", "d21", "d21"),
        ("XA24", "n", p["w2n"], p["l2n"], 1, "vss", "d21", "d22"),
        ("XA25", "n", p["w2s"] / p["nf2s"], p["l2s"], int(p["nf2s"]), "vss", "d22", "out"),
        ("XA26", "p", p["w2l"] / p["nf2l"], p["lb"], int(p["nf2l"]), "vdd", "ib", "out"),
    ]


def resistors(p: dict) -> list[tuple]:
    """(name, l, left net, right net)."""
    return [("XRV1T", p["lrv1t"], "vb1", "v1m"), ("XRV1B", p["lrv1b"], "v1m", "vss"), ("XRV2", p["lrv2"], "vb2", "vss"),
            ("XR1A", p["lr1a"], "o1", "t4n"),
            ("XR1B", p["lr1b"], "t4n", "t16n"), ("XR1C", p["lr1c"], "t16n", "vss"),
            ("XR2A", p["lr2a"], "out", "n2"), ("XR2B", p["lr2b"], "n2", "vss")]


def mims(p: dict) -> list[tuple]:
    """(name, side, top-plate net, bottom-plate net)."""
    return [("XCC1", p["wcc"], "y", "x"), ("XCC2", p["wcc"], "z", "o1"), ("XA1C", p["wcm1"], "d12", "o1"),
            ("XA2C", p["wcm2"], "d22", "out"), ("XCB", p["wdec"], "vdd", "ib"), ("XCV1", p["wdec"], "vb1", "vss"),
            ("XCV2", p["wdec"], "vb2", "vss")]


def tcl(p: dict) -> str:
    t = Tcl()
    y0 = 2.0                                        # transistor row: guard rings' bottom edge
    y_vss, y_vdd = y0 - 0.9, y0 - 1.9               # rails
    x0 = 3.0
    # ------------------------------------------------------------ transistor row
    devs = []
    x = x0
    for name, kind, w, l, nf, s, g, d in fets(p):
        f = Fet(kind, x, y0, w, l, nf)
        devs.append((name, f, s, g, d))
        x = f.right + 3.6
    top_a = max(f.g_y + 0.45 for _, f, *_ in devs)
    # the channel's tracks, then the resistor row and the MiM row above it
    r = Router(t, NETS, top_a + 1.0)
    for name, f, s, g, d in devs:
        t.say(f"{name}: {'pfet' if f.kind == 'p' else 'nfet'} {f.nf} x {f.w:g}/{f.l:g}; S {s}, G {g}, D {d}")
        t.device(name, PFET if f.kind == "p" else NFET, f.x, f.y, w=f.w, l=f.l, nf=f.nf, botc=0, viagb=100)
        cols = {"s": f.right + 0.7, "d": f.right + 1.6, "g": f.right + 2.5}
        y_s, y_d, y_g = f.s_lo + 0.35, f.s_hi - 0.35, f.g_y + 0.2
        for i, xs in enumerate(f.sx):
            net, yy = (s, y_s) if i % 2 == 0 else (d, y_d)
            t.via(xs, yy, 1, 2, f"{net}: {name} stripe {i}", m1pad=(0.26, 0.4))
        for key, net, yy, xa in (("s", s, y_s, f.sx[0]), ("d", d, y_d, f.sx[1])):
            t.hwire("metal2", xa, cols[key], yy, PAD, f"{net}: {name} {key} tab")
            r.take(cols[key])
            t.via(cols[key], yy, 2, 3, f"{net}: {name} {key} column")
            r.land(net, cols[key], yy, f"{name} {key}")
        # gate: metal1 bar over the contacts, a pad above it (clear of the stripes)
        t.box("metal1", f.gx[0] - f.g_hw, f.g_y - 0.115, f.gx[-1] + f.g_hw, f.g_y + 0.115, f"{g}: {name} gate bar")
        t.box("metal1", f.gx[-1] - 0.2, f.g_y, f.gx[-1] + 0.2, y_g + 0.2, f"{g}: {name} gate pad")
        t.via(f.gx[-1], y_g, 1, 2, f"{g}: {name} gate")
        t.hwire("metal2", f.gx[-1], cols["g"], y_g, PAD, f"{g}: {name} g tab")
        r.take(cols["g"])
        t.via(cols["g"], y_g, 2, 3, f"{g}: {name} g column")
        r.land(g, cols["g"], y_g, f"{name} g")
        # bulk: nfet ring to the vss rail (metal2), pfet ring to the vdd rail (metal1 under vss)
        if f.kind == "n":
            t.via(f.x, f.bar_y, 1, 2, f"vss: {name} ring")
            t.vwire("metal2", f.x, f.bar_y, y_vss, 0.4, f"vss: {name} ring to the rail")
        else:
            t.vwire("metal1", f.x, f.bar_y, y_vdd, 0.4, f"vdd: {name} ring to the rail")
            t.via(f.x, y_vdd, 1, 2, f"vdd: {name} ring")
    x_end = x
    t.hwire("metal2", x0 - 1.5, x_end, y_vss, 0.5, "vss: rail")
    t.hwire("metal2", x0 - 1.5, x_end, y_vdd, 0.5, "vdd: rail")
    for net, yy, xx in (("vss", y_vss, x0 - 1.5), ("vdd", y_vdd, x0 - 2.5)):
        t.hwire("metal2", xx, x0 - 1.5, yy, 0.5, f"{net}: rail end")
        r.take(xx)
        t.via(xx, yy, 2, 3, f"{net}: rail up")
        r.land(net, xx, yy, "rail")
    # ------------------------------------------------------------ resistor row (above the channel)
    # each pad goes up 0.6 um on metal2 and along the resistor (the left one over its left half,
    # the right one over its right half) to a free metal3 column down to the channel; the guard
    # ring's bar drops from the middle; a resistor moves right until all three columns are free
    y_r0 = r.top + 1.5
    x = x0
    for name, l, left, right in resistors(p):
        while True:
            rs = Res(x, y_r0, l)
            spans = ((rs.x - rs.half_w + 0.3, rs.x - 0.9), (rs.x + 0.9, rs.x + rs.half_w - 0.3),
                     (rs.x - 0.45, rs.x + 0.45))
            if all(any(r.free(lo + 0.05 * k) for k in range(int((hi - lo) / 0.05) + 1)) for lo, hi in spans):
                break
            x += 0.05
        t.say(f"{name}: res_high_po_0p35 l = {l:g}: {left} (left) -> {right} (right), ring bar below")
        t.device(name, RES35, rs.x, rs.y, rotate=rs.cell, l=l, viagr=100)
        yj = rs.y + 0.6
        for net, xp, (lo, hi) in ((left, rs.left, spans[0]), (right, rs.right, spans[1])):
            t.via(xp, rs.y, 1, 2, f"{net}: {name} pad", m1pad=(0.5, 0.5))
            xc = r.near(lo, hi, xp)
            t.vwire("metal2", xp, rs.y, yj, PAD, f"{net}: {name} pad up")
            t.hwire("metal2", xp, xc, yj, PAD, f"{net}: {name} pad to its drop")
            t.via(xc, yj, 2, 3, f"{net}: {name} drop")
            r.land(net, xc, yj, f"{name} pad")
        xb = r.near(*spans[2], rs.x)
        t.via(xb, rs.bar_y, 1, 3, f"vss: {name} ring")
        r.land("vss", xb, rs.bar_y, f"{name} ring")
        x = rs.x + rs.half_w + 2.0
    top_r = y_r0 + 2 * 0.825
    # ------------------------------------------------------------ MiM row
    y_m = top_r + 2.5
    x = x0
    for name, side, top_net, bot_net in mims(p):
        while True:
            c = Mim(x + side / 2 + 0.93, y_m + side / 2 + 0.2, side, side)
            lo, hi = c.m4[0] + 0.4, min(c.m4[2] - 0.4, c.strip_x - 1.6)
            if r.free(c.strip_x) and any(r.free(lo + 0.05 * k) for k in range(int((hi - lo) / 0.05) + 1)):
                break
            x += 0.05
        t.say(f"{name}: MiM {side:g} x {side:g}: top plate {top_net}, bottom plate {bot_net}")
        t.device(name, MIM, c.x, c.y, w=side, l=side)
        xt = r.near(lo, hi, (lo + hi) / 2)
        t.vwire("metal4", xt, c.m4[1] + 0.3, r.track[top_net], PAD, f"{top_net}: {name} top plate down")
        t.via(xt, r.track[top_net], 2, 4, f"{top_net}: {name} top plate on its track")
        r.xmin[top_net] = min(r.xmin.get(top_net, xt), xt)
        r.xmax[top_net] = max(r.xmax.get(top_net, xt), xt)
        r.take(c.strip_x)
        t.vwire("metal4", c.strip_x, c.strip_y[0] + 0.3, r.track[bot_net], 0.48, f"{bot_net}: {name} bottom plate down")
        t.via(c.strip_x, r.track[bot_net], 2, 4, f"{bot_net}: {name} bottom plate on its track")
        r.xmax[bot_net] = max(r.xmax.get(bot_net, c.strip_x), c.strip_x)
        x = c.m3[2] + 2.0
    # ------------------------------------------------------------ tracks and pins
    x_left = x0 - 4.0
    r.draw_tracks(x_left)
    for k, name in enumerate(PINS):
        y = r.track[name]
        t.box("metal2", x_left, y - 0.15, x_left + 1.0, y + 0.15, f"{name}: to the pin")
        t.pin(name, "metal2", x_left, y - 0.15, x_left + 0.6, y + 0.15, k + 1)
    return t.text("st_amp")


def tcl_att(p: dict) -> str:
    """st_att: CA (in -> out) and CB (out -> vss) on one row, RB (out -> vss) below them."""
    t = Tcl()
    wa, wb = p["wca"], p["wcb"]
    ca = Mim(wa / 2 + 0.93, wb / 2 + 0.2, wa, wa)
    cb = Mim(ca.m3[2] + 2.0 + wb / 2 + 0.93, wb / 2 + 0.2, wb, wb)
    t.say("CA: top plate in, bottom plate out; CB: top plate out, bottom plate vss")
    t.device("XCA", MIM, ca.x, ca.y, w=wa, l=wa)
    t.device("XCB", MIM, cb.x, cb.y, w=wb, l=wb)
    rb = Res(0.0, -6.0, p["lrb"])
    t.device("XRB", RES35, rb.x, rb.y, rotate=rb.cell, l=p["lrb"], viagr=100)
    y_w = -2.2                                           # the wiring row (metal2) below the MiMs
    # out: CA's bottom plate (its metal4 strip), CB's top plate, RB's left pad
    t.vwire("metal4", ca.strip_x, ca.strip_y[0] + 0.3, y_w, 0.48, "out: CA bottom plate down")
    t.via(ca.strip_x, y_w, 2, 4, "out: CA bottom plate")
    xt = cb.m4[0] + 0.8
    t.vwire("metal4", xt, cb.m4[1] + 0.3, y_w, PAD, "out: CB top plate down")
    t.via(xt, y_w, 2, 4, "out: CB top plate")
    t.via(rb.left, rb.y, 1, 2, "out: RB left pad", m1pad=(0.5, 0.5))
    t.vwire("metal2", rb.left, rb.y, y_w, PAD, "out: RB up")
    t.hwire("metal2", min(rb.left, ca.strip_x), xt, y_w, PAD, "out: wiring")
    # vss: CB's bottom plate, RB's right pad and ring
    y_v = rb.bar_y - 1.2
    t.vwire("metal4", cb.strip_x, cb.strip_y[0] + 0.3, y_w - 1.2, 0.48, "vss: CB bottom plate down")
    t.via(cb.strip_x, y_w - 1.2, 2, 4, "vss: CB bottom plate")
    t.via(rb.right, rb.y, 1, 2, "vss: RB right pad", m1pad=(0.5, 0.5))
    x_v = max(cb.strip_x, rb.right) + 1.0
    t.hwire("metal2", cb.strip_x, x_v, y_w - 1.2, PAD, "vss: CB to the right")
    t.hwire("metal2", rb.right, x_v, rb.y, PAD, "vss: RB right pad to the right")
    t.via(rb.x, rb.bar_y, 1, 2, "vss: RB ring")
    t.hwire("metal2", rb.x, x_v, y_v, PAD, "vss: RB ring to the right")
    t.vwire("metal2", rb.x, rb.bar_y, y_v, PAD, "vss: RB ring down")
    t.vwire("metal2", x_v, y_v, y_w - 1.2, PAD, "vss: right side")
    # in: CA's top plate up to the top edge
    xi = ca.m4[0] + 0.8
    y_top = ca.m3[3] + 1.0
    t.vwire("metal4", xi, ca.m4[3] - 0.3, y_top, PAD, "in: CA top plate up")
    t.pin("in", "metal4", xi - 0.25, y_top - 0.5, xi + 0.25, y_top, 1)
    t.pin("out", "metal2", rb.left - 0.25, y_w - 0.25, rb.left + 0.25, y_w + 0.25, 2)
    t.pin("vss", "metal2", x_v - 0.25, y_v - 0.25, x_v + 0.25, y_v + 0.25, 3)
    return t.text("st_att")
