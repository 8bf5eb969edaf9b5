"""Layout of the RF power detector (reference): Python that writes the Magic Tcl.

``tcl(params)`` returns the Tcl body that draws cell ``power_detector`` with the kit's
device generators (magic::gencell_makecell) and paints the wiring. ``params`` are the
``.param`` values of detector.spice (um), so the layout follows the schematic.

Floorplan (um, origin at the centre of C1R; the main detector on top, the replica below,
mirrored about the capacitor array so that the two branches see the same surroundings):

    y 34  vss rail (metal2) ........................................ vdd pin (metal3, left)
          XM1 | XMS1 -- XRS1 (rotated)                      out (metal4, up to the top edge)
          g   | RB (rotated): g -> ib  ------------------------ ib (metal3) -> pin (right edge)
          |     R2 (rotated, the whole row): s1 -> out (back to C2's landing on metal4)
    y 22  islands: top plates of C1 (s1), C2 (out), CB1 (ib) come down to metal2 here
    y 14  [ CC ]  [ C1  ][ C2  ][CB1]   one metal3 plate (vss) under the six filter and
    y  7  in pin  [     ][     ][XMD2 XMD1]   decoupling MiMs; CC sits on its own plate (g);
    y  0          [ C1R ][ C2R ][CB2]   the bias diodes sit under the plate in CB's column
    y -8  islands: C1R (s2), C2R (ref), CB2 (nb2)
          R2R (rotated, the whole row): s2 -> ref; XMS2 -- XRS2; RT (rotated): ib -> nb2; XM2
    y-23  vss rail (metal2) ........................................ ref (metal4, bottom edge)

The bias diodes use metal1 and metal2 only (XMD2's gate joins the nb2 feed-through on metal1),
so they fit under the vss plate beside the ib/nb2 feed-throughs, and nothing sets the width
beyond the capacitor array and its right rail. R2 and R2R are long (the ripple goes as
1/(C1 R2 C2)): each fills a row from XM1/XM2 to the right rail.

Layers: metal1 local, metal2 routing (and the vss rails), metal3 for g (CC's plate), ib, nb2
and vdd outside the array, metal4 for the MiM top plates and the in/out/ref pins. ib and
nb2 cross between the two halves in metal2 under the vss plate (they are decoupled nets);
g, in, s1/out stay away from it. A top plate leaves its capacitor on metal4 away from the
array and drops to metal3 at 1.34 um from any MiM (capm.11).

Device geometry (finger pitch, contact rows, guard-ring bars, resistor pads, MiM plates)
was read from Magic 8.3.629's sky130A generators; DRC and LVS in the checker confirm it.
The script draws the reference's topology for any sizes within the limits it checks.
"""

from __future__ import annotations

from anabist.drawing import PAD, Fet, Mim, Res, Tcl


NFET, RES35, RES141, MIM = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p35",
                            "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1")
CAPM_M3 = 1.34            # capm.11: MiM to unrelated metal3
WCC_MAX = 14.0            # CC's column is drawn for this side; a smaller CC leaves it in place
ISLAND = CAPM_M3 + 0.35   # capm edge to the centre of a metal3 landing pad


def check(p: dict) -> None:
    need = {"lf": 0.15, "ld": 0.5, "ls": 4.0}
    for k, v in need.items():
        if abs(p[k] - v) > 1e-9:
            raise ValueError(f"this layout script draws {k} = {v:g} um only")
    if int(p["nf"]) % 2 or int(p["nfd"]) % 2:
        raise ValueError("this layout script draws an even number of fingers (nf, nfd)")
    if abs(p["ws"] - 2) > 1e-9 or not 4 <= p["wf"] <= 10 or not 8 <= p["wd"] <= 12:
        raise ValueError("this layout script draws ws = 2, wf in 4..10 and wd in 8..12 um")
    if not (p["wcc"] <= WCC_MAX and p["wcb"] <= min(p["wc1"], p["wc2"]) and p["wc1"] == p["wc2"]):
        raise ValueError(f"this layout script draws wcc <= {WCC_MAX:g}, wc1 = wc2 and wcb <= wc1")
    if p["lr2"] < p["lrt"] + 1.4:
        raise ValueError("this layout script draws lr2 >= lrt + 1.4 um (R2R's right pad clear of RT's, on its right)")


def tcl(p: dict) -> str:
    check(p)
    t = Tcl()
    wc, wcb = p["wc1"], p["wcb"]
    wcc = p["wcc"]                                                   # the coupling MiM's side
    # ------------------------------------------------------------ capacitor array (vss plate)
    x0 = 0.0
    x1 = x0 + 2 * (wc / 2 + 0.93)
    x2 = x1 + (wc / 2 + 0.93) + (wcb / 2 + 0.93)
    yb, yt = 0.0, wc + 0.84                                          # rows: capm spacing 0.84
    t.say("MiM array on one metal3 plate (vss): main row on top, replica row below")
    caps = {"XC1": Mim(x0, yt, wc, wc), "XC2": Mim(x1, yt, wc, wc), "XCB1": Mim(x2, yt, wcb, wcb),
            "XC1R": Mim(x0, yb, wc, wc), "XC2R": Mim(x1, yb, wc, wc), "XCB2": Mim(x2, yb, wcb, wcb)}
    for name, c in caps.items():
        t.device(name, MIM, c.x, c.y, w=c.w, l=c.l)
    px1, px2 = x0 - wc / 2 - 0.93, x2 + wcb / 2 + 0.93 + 1.35      # plate (with a via strip right)
    py1, py2 = yb - wc / 2 - 0.2, yt + wc / 2 + 0.2
    # the right vss rail runs under the plate's via strip; the bias diodes sit under the plate
    # below CB1 and CB2 (in the column of the decoupling MiMs, right of the metal2 feed-throughs):
    # widen the plate if they do not fit
    md_w = Fet(0, 0, p["wd"], 0.5, int(p["nfd"])).half_w
    x_md = x2 - wcb / 2 + 0.3 + 0.5 + 0.3                             # left edge: clear of CB1's stub
    xr = max(px2 - 0.5, x_md + 4 * md_w + 0.5 + 0.3)
    px2 = xr + 0.5
    t.box("metal3", px1, py1, px2, py2, "vss: the array's bottom plate")
    # top-plate exits: a metal4 stub away from the array, metal3/metal2 landing (island)
    y_it = yt + wc / 2 + ISLAND
    y_ib = yb - wc / 2 - ISLAND
    xs = {k: c.x - c.w / 2 + 0.3 for k, c in caps.items()}           # stub centre, left of the plate
    for k, net, up in (("XC1", "s1", 1), ("XC2", "out", 1), ("XCB1", "ib", 1),
                       ("XC1R", "s2", 0), ("XC2R", "ref", 0), ("XCB2", "nb2", 0)):
        c = caps[k]
        yi = y_it if up else y_ib
        edge = c.m4[3] if up else c.m4[1]
        t.box("metal4", xs[k] - 0.5, edge, xs[k] + 0.5, yi, f"{net}: top plate of {k} out of the array")
        t.via(xs[k], yi, 2, 4, f"{net}: landing of {k}")

    # ------------------------------------------------------------ CC on its own plate (g)
    x_anchor = x0 - wc / 2 - 0.73 - CAPM_M3 - 0.1                   # right edge of CC's plate
    xcol = x_anchor - (WCC_MAX + 1.86)                              # left edge of CC's column
    xcc = x_anchor - (wcc / 2 + 0.93)
    ycc = (yb + yt) / 2
    cc = Mim(xcc, ycc, wcc, wcc)
    t.say("CC: top plate (metal4) = in, bottom plate (metal3) = g")
    t.device("XCC", MIM, xcc, ycc, w=wcc, l=wcc)
    xg3 = xcol + 0.4                                                 # g: up the column's left edge
    t.box("metal3", xcol, cc.y - 0.4, cc.m3[0] + 0.8, cc.y + 0.4, "g: CC plate to the column edge")
    t.box("metal3", xcol, cc.y - 0.4, xcol + 0.8, y_it + 0.25, "g: CC plate extension")
    t.via(xg3, y_it, 2, 3, "g: CC plate to metal2")

    # ------------------------------------------------------------ top half: main detector
    wf, nf = p["wf"], int(p["nf"])
    ym1 = y_it + 1.0 + wf / 2 + 0.995
    xm1 = xcol + 3.8
    m1 = Fet(xm1, ym1, wf, 0.15, nf)
    t.say("XM1: follower (drain vdd, source s1, gate g), guard-ring bar on top")
    t.device("XM1", NFET, m1.x, m1.y, w=wf, l=0.15, nf=nf, viagt=100)
    xgs = m1.sx[0] - 0.78                                           # gate strap, left of the stripes
    t.box("metal1", xgs - 0.2, m1.g_top - 0.115, m1.gx[-1] + 0.145, m1.g_top + 0.115, "g: top gate bar")
    t.box("metal1", xgs - 0.2, m1.g_bot - 0.115, m1.gx[-2] + 0.145, m1.g_bot + 0.115, "g: bottom gate bar")
    t.via(xgs, m1.g_top, 1, 2, "g")
    t.via(xgs, m1.g_bot, 1, 2, "g")
    t.vwire("metal2", xgs, m1.g_bot, m1.g_top, 0.32, "g: gate strap")
    t.hwire("metal2", xg3, xgs, y_it, 0.32, "g: from CC")
    t.vwire("metal2", xgs, y_it, m1.g_bot, 0.32, "g: from CC")
    yd, ys_ = m1.y + 0.55, m1.y - 0.55                               # drain (vdd) / source (s1) bars
    for i, x in enumerate(m1.sx):
        t.via(x, ys_ if i % 2 == 0 else yd, 1, 2, "s1" if i % 2 == 0 else "vdd", m1pad=(0.26, 0.4))
    t.hwire("metal2", m1.sx[1], m1.sx[-2], yd, PAD, "vdd: XM1 drain bar")

    # rows right of XM1: R2 (row 1), RB (row 2), XMS1 + XRS1 (row 3)
    lr2, lrb = p["lr2"], p["lrb"]
    xl = m1.x + m1.half_w + 0.5                                      # left edge of the rows
    y_r1 = y_it + 0.85 + 0.95 + 0.05
    y_r2 = y_r1 + 2.7
    xr2 = xl + lr2 / 2 + 2.855                                       # R2 (and R2R) from the rows' left edge
    r2 = Res(xr2, y_r1, 0.35, lr2)
    if r2.right + PAD / 2 + 0.14 > xr - 0.3:
        raise ValueError(f"this layout script draws lr2 <= {lr2 - (r2.right + PAD / 2 + 0.44 - xr):.1f} um "
                         "for this array (R2's right pad left of the vss rail)")
    t.say("R2: s1 (left) -> out (right); ring bar on top")
    t.device("XR2", RES35, r2.x, r2.y, rotate=r2.cell, l=lr2, viagl=100)
    rb = Res(xl + lrb / 2 + 2.855, y_r2, 0.35, lrb)
    t.say("RB: g (left) -> ib (right); ring bar on top")
    t.device("XRB", RES35, rb.x, rb.y, rotate=rb.cell, l=lrb, viagl=100)
    y_r3 = y_r2 + 0.95 + 0.7 + 1.84
    ms1 = Fet(xl + 2.925 + 2.5, y_r3, p["ws"], 4.0, 1)
    t.say("XMS1: sink (drain s1 left, source rs1 right, gate nb2 on top), ring bar on top")
    t.device("XMS1", NFET, ms1.x, ms1.y, w=p["ws"], l=4.0, nf=1, botc=0, viagt=100)
    lrs = p["lrs"]
    rs1 = Res(ms1.x + ms1.half_w + 0.4 + lrs / 2 + 2.855, y_r3, 1.41, lrs)
    t.say("XRS1: rs1 (left) -> vss (right); ring bar on top")
    t.device("XRS1", RES141, rs1.x, rs1.y, rotate=rs1.cell, l=lrs, viagl=100)

    # s1: XM1 sources, XMS1 drain, R2 left pad, C1's landing
    xs1 = ms1.sx[0]
    t.hwire("metal2", m1.sx[0], xs1, ys_, PAD, "s1: XM1 source bar to XMS1")
    t.via(xs1, ms1.y - 0.3, 1, 2, "s1: XMS1 drain", m1pad=(0.26, 0.4))
    t.vwire("metal2", xs1, ms1.y - 0.3, y_it, 0.32, "s1: down to the landing row")
    t.hwire("metal2", min(xs1, r2.left), xs["XC1"], y_it, 0.32, "s1: to C1")
    t.via(r2.left, r2.y, 1, 2, "s1: R2 left pad")
    t.vwire("metal2", r2.left, r2.y, y_it, 0.32, "s1: R2 to the landing row")
    # out: R2 right pad up to metal4, back to C2's landing and the pin's metal4 (top edge)
    t.via(r2.right, r2.y, 1, 4, "out: R2 right pad")
    t.hwire("metal4", xs["XC2"], r2.right, r2.y, PAD, "out: R2 to C2's landing")
    # g: RB left pad
    t.via(rb.left, rb.y, 1, 2, "g: RB left pad")
    t.hwire("metal2", xgs, rb.left, rb.y, 0.32, "g: strap to RB")
    # rs1: XMS1 source to XRS1 left pad
    t.box("metal1", ms1.sx[1] - 0.115, ms1.y - 0.45, rs1.left, ms1.y - 0.15, "rs1: XMS1 source to XRS1")
    # ib: RB right pad, CB1's landing, pin at the right edge (metal3)
    y_ib3 = rb.y
    t.via(rb.right, rb.y, 1, 3, "ib: RB right pad")
    x_ibv = xs["XCB1"] - 2.2                                         # ib crosses down in metal2
    t.hwire("metal3", rb.right, px2 - 0.2, y_ib3, 0.4, "ib: RB to CB1 and the pin")
    t.vwire("metal3", xs["XCB1"], y_it, y_ib3, 0.4, "ib: CB1 landing up")
    t.via(x_ibv, y_ib3, 2, 3, "ib: down under the array")

    # nb2: XMS1 gate from below (metal2 under the array at x_nbv, metal3 across the top half)
    x_col = rb.x + rb.bar_x + 1.6                                     # vss collector for R2 and RB rings
    x_nbv = max(xs["XC2"] + 9.6, x_col + 0.9)                         # clear of the collector
    y_nb3 = ms1.y - 1.84 - 0.45
    t.via(ms1.x, ms1.g_top, 1, 3, "nb2: XMS1 gate")
    t.vwire("metal3", ms1.x, y_nb3, ms1.g_top, 0.4, "nb2: XMS1 gate down")
    t.hwire("metal3", ms1.x, x_nbv, y_nb3, 0.4, "nb2: across the top half")
    t.via(x_nbv, y_nb3, 2, 3, "nb2: down under the array")

    # vss of the top half: rail on top; drops from each guard-ring bar
    y_top = max(m1.y + m1.half_h, ms1.y + ms1.half_h) + 1.0
    t.hwire("metal2", m1.sx[0] - 1.2, xr, y_top, 0.6, "vss: top rail")
    for x, y, what in ((m1.x, m1.y + m1.bar, "XM1 ring"), (ms1.x + 1.5, ms1.y + ms1.bar, "XMS1 ring"),
                       (rs1.x + rs1.bar_x - 1.0, rs1.y + rs1.bar, "XRS1 ring")):
        t.via(x, y, 1, 2, f"vss: {what}")
        t.vwire("metal2", x, y, y_top, 0.32, f"vss: {what} to the rail")
    t.box("metal1", rs1.right - 0.2, rs1.y, rs1.right + 0.2, rs1.y + rs1.bar, "vss: XRS1 right pad to its ring")
    for r, what in ((r2, "R2 ring"), (rb, "RB ring")):
        if r.x + r.bar_x < x_col + 0.2:                               # R2's bar may already pass it
            t.box("metal1", r.x + r.bar_x - 0.5, r.y + r.bar - 0.115, x_col + 0.2, r.y + r.bar + 0.115,
                  f"vss: {what}")
        t.via(x_col, r.y + r.bar, 1, 2, f"vss: {what}")
    t.vwire("metal2", x_col, r2.y + r2.bar, y_top, 0.32, "vss: R2/RB collector")
    # vdd of the top half: up in metal3 to the left edge
    x_vdd = xcol - 1.5
    t.via(m1.sx[-2] + 0.52, yd, 2, 3, "vdd: XM1 drains")
    t.hwire("metal2", m1.sx[-2], m1.sx[-2] + 0.52, yd, PAD, "vdd: XM1 drains")
    y_vdd3 = y_top - 1.2
    t.vwire("metal3", m1.sx[-2] + 0.52, yd, y_vdd3, 0.4, "vdd: XM1 up")
    t.hwire("metal3", x_vdd, m1.sx[-2] + 0.52, y_vdd3, 0.4, "vdd: to the left edge")

    # bias diodes under the plate, in CB1/CB2's column: XMD2 (left) then XMD1 (next to the rail)
    wd, nfd = p["wd"], int(p["nfd"])
    md_h = Fet(0, 0, wd, 0.5, nfd).half_h
    ymd = (yb + yt) / 2 - 0.4                                        # room above for XMD2's gate via
    md2 = Fet(x_md + md_w, ymd, wd, 0.5, nfd)
    md1 = Fet(md2.x + 2 * md_w + 0.5, ymd, wd, 0.5, nfd)
    t.say("XMD2 (nb2 diode to nb1), XMD1 (nb1 diode to vss) under the plate, ring bars below")
    t.device("XMD1", NFET, md1.x, md1.y, w=wd, l=0.5, nf=nfd, botc=0, viagb=100)
    t.device("XMD2", NFET, md2.x, md2.y, w=wd, l=0.5, nf=nfd, botc=0, viagb=100)
    # gate bar over the top contacts, jumpers from the drain stripes (odd) to it
    for md, dnet in ((md1, "nb1"), (md2, "nb2")):
        t.box("metal1", md.gx[0] - 0.23, md.g_top - 0.115, md.gx[-1] + 0.23, md.g_top + 0.115,
              f"{dnet}: diode gate bar")
        for i in range(1, nfd, 2):
            t.box("metal1", md.sx[i] - 0.115, md.s_hi - 0.1, md.sx[i] + 0.115, md.g_top, f"{dnet}: diode drain to gate")
    # nb2: XMD2 gate up over its ring, metal1 across the ib feed-through to the nb2 one (x_nbv)
    y_dv = md2.y + md_h + 0.55
    t.box("metal1", md2.x - 0.2, md2.g_top, md2.x + 0.2, y_dv + 0.2, "nb2: XMD2 gate up")
    t.hwire("metal1", x_nbv, md2.x, y_dv, 0.4, "nb2: XMD2 gate to the feed-through")
    t.via(x_nbv, y_dv, 1, 2, "nb2: XMD2 gate to the feed-through")
    # nb1: XMD1 drains to XMD2 sources; vss: XMD1 sources and both ring bars to the right rail
    y_n1, y_v1 = md1.s_lo + 2.155, md1.s_lo + 0.955                  # nb1 bar, XMD1 source (vss) bar
    for i in range(1, nfd, 2):
        t.via(md1.sx[i], y_n1, 1, 2, "nb1: XMD1 drain", m1pad=(0.26, 0.4))
    for i in range(0, nfd + 1, 2):
        t.via(md2.sx[i], y_n1, 1, 2, "nb1: XMD2 source", m1pad=(0.26, 0.4))
        t.via(md1.sx[i], y_v1, 1, 2, "vss: XMD1 source", m1pad=(0.26, 0.4))
    t.hwire("metal2", md2.sx[0], md1.sx[-2], y_n1, PAD, "nb1: XMD1 drains to XMD2 sources")
    t.hwire("metal2", md1.sx[0], xr, y_v1, PAD, "vss: XMD1 sources to the right rail")
    for md, what in ((md2, "XMD2 ring"), (md1, "XMD1 ring")):
        t.via(md.x, md.y - md.bar, 1, 2, f"vss: {what}")
    t.hwire("metal2", md2.x, xr, md2.y - md2.bar, 0.32, "vss: diode rings to the right rail")

    # ------------------------------------------------------------ bottom half: replica and bias
    ym2 = y_ib - 1.0 - wf / 2 - 0.995 - 3.3
    m2 = Fet(xm1, ym2, wf, 0.15, nf)
    t.say("XM2: replica follower (drain vdd, source s2, gate ib), guard-ring bar below")
    t.device("XM2", NFET, m2.x, m2.y, w=wf, l=0.15, nf=nf, viagb=100)
    t.box("metal1", xgs - 0.2, m2.g_top - 0.115, m2.gx[-1] + 0.145, m2.g_top + 0.115, "ib: XM2 top gate bar")
    t.box("metal1", xgs - 0.2, m2.g_bot - 0.115, m2.gx[-2] + 0.145, m2.g_bot + 0.115, "ib: XM2 bottom gate bar")
    t.via(xgs, m2.g_top, 1, 2, "ib")
    t.via(xgs, m2.g_bot, 1, 2, "ib")
    yd2, ys2 = m2.y + 0.55, m2.y - 0.55
    for i, x in enumerate(m2.sx):
        t.via(x, ys2 if i % 2 == 0 else yd2, 1, 2, "s2" if i % 2 == 0 else "vdd", m1pad=(0.26, 0.4))
    t.hwire("metal2", m2.sx[1], m2.sx[-2], yd2, PAD, "vdd: XM2 drain bar")
    t.via(m2.sx[-2] + 0.52, yd2, 2, 3, "vdd: XM2 drains")
    t.hwire("metal2", m2.sx[-2], m2.sx[-2] + 0.52, yd2, PAD, "vdd: XM2 drains")
    t.hwire("metal3", x_vdd, m2.sx[-2] + 0.52, yd2, 0.4, "vdd: XM2 to the left edge")
    t.vwire("metal3", x_vdd, yd2, y_top + 0.6, 0.4, "vdd: left edge")

    y_q1 = y_ib - 0.85 - 0.95 - 0.05
    r2r = Res(xr2, y_q1, 0.35, lr2)
    t.say("R2R: s2 (left) -> ref (right); ring bar below")
    t.device("XR2R", RES35, r2r.x, r2r.y, rotate=r2r.cell, l=lr2, viagr=100)
    y_q2 = y_q1 - 0.95 - 0.7 - 1.84
    ms2 = Fet(ms1.x, y_q2, p["ws"], 4.0, 1)
    t.say("XMS2: replica sink, ring bar below")
    t.device("XMS2", NFET, ms2.x, ms2.y, w=p["ws"], l=4.0, nf=1, botc=0, viagb=100)
    rs2 = Res(rs1.x, y_q2, 1.41, lrs)
    t.say("XRS2: rs2 (left) -> vss (right); ring bar below")
    t.device("XRS2", RES141, rs2.x, rs2.y, rotate=rs2.cell, l=lrs, viagr=100)
    lrt = p["lrt"]
    y_q3 = y_q2 - 1.84 - 0.5 - 0.95
    rt = Res(m2.x + m2.half_w + 0.86 + lrt / 2 + 2.855, y_q3, 0.35, lrt)
    t.say("RT: ib (left) -> nb2 (right); ring bar below")
    t.device("XRT", RES35, rt.x, rt.y, rotate=rt.cell, l=lrt, viagr=100)
    # s2: XM2 sources, XMS2 drain, R2R left pad, C1R's landing
    t.hwire("metal2", m2.sx[0], xs1, ys2, PAD, "s2: XM2 source bar to XMS2")
    t.via(xs1, ms2.y - 0.3, 1, 2, "s2: XMS2 drain", m1pad=(0.26, 0.4))
    t.vwire("metal2", xs1, ys2, y_ib, 0.32, "s2: up to the landing row")
    t.hwire("metal2", min(xs1, r2r.left), xs["XC1R"], y_ib, 0.32, "s2: to C1R")
    t.via(r2r.left, r2r.y, 1, 2, "s2: R2R left pad")
    t.vwire("metal2", r2r.left, r2r.y, y_ib, 0.32, "s2: R2R to the landing row")
    # ref: R2R right pad up to metal4, back to C2R's landing and the pin's metal4 (bottom edge)
    t.via(r2r.right, r2r.y, 1, 4, "ref: R2R right pad")
    t.hwire("metal4", xs["XC2R"], r2r.right, r2r.y, PAD, "ref: R2R to C2R's landing")
    # rs2
    t.box("metal1", ms2.sx[1] - 0.115, ms2.y - 0.45, rs2.left, ms2.y - 0.15, "rs2: XMS2 source to XRS2")
    # nb2: CB2's landing, XMS2 gate, RT right pad, XMD2 gate/drain, up to the top half
    y_nb = y_ib - 1.2
    t.hwire("metal3", ms2.x, max(rt.right, x_nbv, xs["XCB2"]), y_nb, 0.4, "nb2: across the bottom half")
    t.vwire("metal3", xs["XCB2"], y_ib, y_nb, 0.4, "nb2: CB2 landing down")
    t.via(ms2.x, ms2.g_top, 1, 3, "nb2: XMS2 gate")
    t.vwire("metal3", ms2.x, ms2.g_top, y_nb, 0.4, "nb2: XMS2 gate up")
    t.via(rt.right, rt.y, 1, 3, "nb2: RT right pad")
    t.vwire("metal3", rt.right, rt.y, y_nb, 0.4, "nb2: RT up")
    t.via(x_nbv, y_nb, 2, 3, "nb2: up under the array")
    t.vwire("metal2", x_nbv, y_nb, y_nb3, 0.32, "nb2: under the array")
    # ib: XM2 gate strap, RT left pad, from the top half under the array
    y_bot = m2.y - m2.half_h - 1.0
    y_ib3b = y_bot + 1.0
    t.vwire("metal2", xgs, y_ib3b, m2.g_top, 0.32, "ib: XM2 gate strap")
    t.via(xgs, y_ib3b, 2, 3, "ib: XM2 gate strap")
    t.via(rt.left, rt.y, 1, 3, "ib: RT left pad")
    t.vwire("metal3", rt.left, rt.y, y_ib3b, 0.4, "ib: RT down")
    t.hwire("metal3", xgs, x_ibv, y_ib3b, 0.4, "ib: across the bottom half")
    t.via(x_ibv, y_ib3b, 2, 3, "ib: from the top half")
    t.vwire("metal2", x_ibv, y_ib3b, y_ib3, 0.32, "ib: under the array")
    # vss of the bottom half: rail at the bottom, drops from each ring bar, right rail, plate
    t.hwire("metal2", m2.sx[0] - 1.2, xr, y_bot, 0.6, "vss: bottom rail")
    drops = [(m2.x + 1.0, [m2.y - m2.bar], "XM2 ring"),
             (ms2.x + 1.5, [ms2.y - ms2.bar, rt.y - rt.bar], "XMS2 and RT rings"),
             (rs2.x + rs2.bar_x - 1.0, [rs2.y - rs2.bar, rt.y - rt.bar], "XRS2 and RT rings"),
             (min(r2r.x + r2r.bar_x, rt.x + rt.bar_x) - 0.6, [r2r.y - r2r.bar, rt.y - rt.bar], "R2R and RT rings")]
    for x, ys, what in drops:
        for y in ys:
            t.via(x, y, 1, 2, f"vss: {what}")
        t.vwire("metal2", x, max(ys), y_bot, 0.32, f"vss: {what} to the rail")
    t.box("metal1", rs2.right - 0.2, rs2.y - rs2.bar, rs2.right + 0.2, rs2.y, "vss: XRS2 right pad to its ring")
    t.vwire("metal2", xr, y_bot, y_top, 0.6, "vss: right rail")
    for k in range(int((py2 - py1 - 1.0) // 3.0) + 1):
        t.via(xr, py1 + 0.5 + 3.0 * k, 2, 3, "vss: plate to the right rail")

    # ------------------------------------------------------------ pins (edges)
    x_left = x_vdd - 1.0
    t.box("metal4", x_left, cc.y - 0.5, cc.m4[0] + 0.3, cc.y + 0.5, "in: CC top plate to the left edge")
    y_hi, y_lo = y_top + 0.6, y_bot - 0.3
    t.box("metal4", xs["XC2"] - 0.5, y_it, xs["XC2"] + 0.5, y_hi, "out: up to the top edge")
    t.box("metal4", xs["XC2R"] - 0.5, y_lo, xs["XC2R"] + 0.5, y_ib, "ref: down to the bottom edge")
    t.pin("in", "metal4", x_left, cc.y - 0.5, x_left + 1.0, cc.y + 0.5, 1)
    t.pin("out", "metal4", xs["XC2"] - 0.5, y_hi - 1.0, xs["XC2"] + 0.5, y_hi, 2)
    t.pin("ref", "metal4", xs["XC2R"] - 0.5, y_lo, xs["XC2R"] + 0.5, y_lo + 1.0, 3)
    t.pin("vdd", "metal3", x_vdd - 0.2, y_top - 0.2, x_vdd + 0.2, y_top + 0.6, 4)
    t.pin("vss", "metal2", xr - 0.3, y_top - 0.3, xr + 0.3, y_top + 0.3, 5)
    t.pin("ib", "metal3", px2 - 1.0, y_ib3 - 0.2, px2, y_ib3 + 0.2, 6)
    return t.text("power_detector")
