"""Layout of the RF test-current generator (reference): Python that writes the Magic Tcl.

``tcl(params)`` returns the Tcl body that draws cell ``current_generator`` with the kit's
device generators (magic::gencell_makecell) and paints the wiring. ``params`` are the
``.param`` values of generator.spice (sizes in um), so the layout follows the schematic.

Floorplan (um, origin at the centre of Ma):

    y 11  [ in: CIN top plate m4 / bottom m3 ]   vdd       out             m  R1 (5p73)
          |        CIN (wcin x wcin)         |   R2         |              [  R1  ] vss --+
    y  5  ga stack -- RB top                  |  (1p41)      |   m bar ----- stack         |
    y  0  RB   MB(diode)   Ma (nfa fingers)  x --> R2 --> [C2][C1A][C1B]  (m3 plates = x) |
    y -3  ============================ vss rail (metal2) =================================+

Conventions: metal1 local, metal2 routing, metal3 only for the MiM bottom plates (net x and
in), metal4 for the MiM top plates (out, m, ga). The divider units are identical cells on one
merged metal3 plate, each with the same metal4 stub and an x-net metal4 strip on both sides
(a dummy strip left of C2), so their parasitics match and C1/C2 stays n1/n2.

Geometry of the generated devices (l = 0.15 um transistors, res_high_po, cap_mim_m3_1) was
read from Magic 8.3.629's sky130A generators; DRC and LVS in the checker confirm it.
"""

from __future__ import annotations

from anabist.drawing import PAD, Tcl

PITCH = 0.48          # nfet_01v8 finger pitch at l = 0.15 (contact, spacing, gate)


def res_geometry(width: float, length: float) -> dict:
    """res_high_po_<width> of length l, centred: metal1 pads and guard-ring extent."""
    h = (length - 0.16) / 2               # half drawn body (the generator draws l - 0.16)
    return {"pad_x": width / 2 - 0.05,    # half width of the metal1 terminal pad (safe)
            "pad_y": (h + 0.1, h + 2.05),  # pad extent above the centre (mirrored below)
            "pad_c": h + 1.08,            # pad centre
            "ring_x": width / 2 + 0.65,   # outer edge of the locali guard ring
            "ring_y": h + 2.81}


def tcl(p: dict) -> str:
    if abs(p["la"] - 0.15) > 1e-9:
        raise ValueError("this layout script draws l = 0.15 um transistors only (la = 0.15)")
    if int(p["nfb"]) != 1 or int(p["nfa"]) % 2:
        raise ValueError("this layout script draws nfb = 1 and an even nfa")
    if int(p["n1"]) != 2 or int(p["n2"]) != 1:
        raise ValueError("this layout script draws n1 = 2, n2 = 1 unit capacitors")
    wf, nfa = p["wfa"], int(p["nfa"])
    wu, lu, wc = p["wu"], p["lu"], p["wcin"]
    t = Tcl()
    names = ["XMA", "XMB", "XRB", "XR2", "XCIN", "XC2", "XC1A", "XC1B", "XR1"]

    # ------------------------------------------------------------ Ma (0, 0)
    t.say("Ma: nfa fingers, alternating gate contacts, guard ring tied to vss by its bottom vias")
    t.device("XMA", "sky130_fd_pr__nfet_01v8", 0.0, 0.0, w=wf, l=0.15, nf=nfa, viagb=100)
    xs = [(i - nfa / 2) * PITCH for i in range(nfa + 1)]           # source/drain stripes
    xgk = [(k - (nfa - 1) / 2) * PITCH for k in range(nfa)]        # gate fingers
    ytb = wf / 2 + 0.275                                           # gate contact rows
    ring_a = 0.24 * nfa + 0.545                                    # ring metal1 half width
    yring_a = wf / 2 + 0.785                                       # ring centre line
    xg = xs[0] - 0.78                                              # gate strap, left of the stripes
    t.box("metal1", xg - 0.2, ytb - 0.115, xgk[-1] + 0.145, ytb + 0.115, "ga: top gate bar")
    t.box("metal1", xg - 0.2, -ytb - 0.115, xgk[-2] + 0.145, -ytb + 0.115, "ga: bottom gate bar")
    t.via(xg, ytb, 1, 2, "ga")
    t.via(xg, -ytb, 1, 2, "ga")
    t.vwire("metal2", xg, -ytb, ytb, 0.32, "ga: gate strap")
    yd, ys_ = 0.55, -0.55
    for i, x in enumerate(xs):
        y = ys_ if i % 2 == 0 else yd
        t.via(x, y, 1, 2, "x" if i % 2 else "vss", m1pad=(0.26, 0.4))
    x_sv = xs[-1] + 0.46                                           # source drop to vss, right side
    t.hwire("metal2", xs[0], x_sv, ys_, PAD, "vss: source bar")
    t.via(x_sv, -yring_a, 1, 2, "vss: ring of Ma")

    # ------------------------------------------------------------ Mb (diode) left of Ma
    xb = xg - 0.2 - 1.3 - 0.335
    t.say("Mb: one finger, top gate contact only; gate tied to the drain (right stripe)")
    t.device("XMB", "sky130_fd_pr__nfet_01v8", xb, 0.0, w=wf, l=0.15, nf=1, botc=0, viagb=100)
    t.box("metal1", xb - 0.335, -(wf / 2 + 0.6), xb - 0.105, -(wf / 2 + 0.155), "vss: Mb source to ring")
    t.box("metal1", xb + 0.105, wf / 2 - 0.155, xb + 0.335, wf / 2 + 0.235, "ib: Mb drain to gate")
    t.box("metal1", xb - 0.765, -yring_a - 0.115, 0.0, -yring_a + 0.115, "vss: ring of Mb to ring of Ma")

    # ------------------------------------------------------------ RB left of Mb
    rb = res_geometry(0.35, p["lrb"])
    xr = xb - 0.875 - 0.5 - rb["ring_x"]
    yib = wf / 2 + 0.12                                             # ib bar (level of Mb's gate pad)
    yr = yib - 0.3 + rb["pad_y"][0]                                 # RB bottom pad reaches the ib bar
    t.say("RB: ib (bottom) to ga (top)")
    t.device("XRB", "sky130_fd_pr__res_high_po_0p35", xr, yr, l=p["lrb"])
    t.box("metal1", xr - 0.125, yib - 0.115, xb + 0.145, yib + 0.115, "ib: bar from RB to Mb")
    t.box("metal1", xr - 0.125, yr - rb["pad_c"], xr + 0.125, yib + 0.115, "ib: RB bottom pad to the bar")
    yga = yr + rb["pad_c"]

    # ------------------------------------------------------------ CIN above Ma and Mb
    cy = max(yring_a + 0.2, yga - 2.2) + wc / 2 + 0.2 + 0.7
    cx = xg + 0.7
    t.say("CIN: bottom plate (metal3) = in, top plate (metal4) = ga")
    t.device("XCIN", "sky130_fd_pr__cap_mim_m3_1", cx, cy, w=wc, l=wc)
    capm_left = cx - wc / 2 - 0.73
    x_st = capm_left - 1.34 - PAD / 2 - 0.1                        # ga stack clear of the MiM (capm.11)
    yst = max(yga, cy - wc / 2 + 0.8)
    t.vwire("metal2", xg, ytb, yga, 0.32, "ga: strap up")
    t.hwire("metal2", xg, x_st, yga, 0.32, "ga: to RB and the CIN stack")
    t.via(xr, yga, 1, 2, "ga: RB top pad", m1pad=(0.32, 0.5))
    t.vwire("metal2", x_st, yga, yst, 0.32, "ga")
    t.via(x_st, yst, 2, 4, "ga: stack to CIN top plate")
    t.hwire("metal4", x_st, cx - wc / 2, yst, 0.5, "ga: CIN top plate")
    ytop_cin = cy + wc / 2 + 0.2

    # ------------------------------------------------------------ R2 right of Ma
    r2 = res_geometry(1.41, p["lr2"])
    xq = ring_a + 0.11 + 0.5 + r2["ring_x"]
    yq = yd + r2["pad_c"]
    t.say("R2: x (bottom) to vdd (top)")
    t.device("XR2", "sky130_fd_pr__res_high_po_1p41", xq, yq, l=p["lr2"])
    xfeed = xq + r2["ring_x"] - 0.2                                  # via2 onto the divider's plate
    t.hwire("metal2", xs[1], xfeed, yd, PAD, "x: drain bar to R2 and the divider")
    t.via(xq, yd, 1, 2, "x: R2 bottom pad", m1pad=(1.0, 0.4))
    t.via(xq, yq + r2["pad_c"], 1, 2, "vdd: R2 top pad", m1pad=(1.0, 0.4))

    # ------------------------------------------------------------ divider: C2, C1A, C1B
    pitch = wu + 1.86                                               # metal3 plates abut
    ux = xfeed + 0.6 + wu / 2 + 0.93
    uy = yd
    cells = [("XC2", ux), ("XC1A", ux + pitch), ("XC1B", ux + 2 * pitch)]
    t.say("divider: identical unit cells on one metal3 plate (x); metal4 stubs to out and m")
    for name, x in cells:
        t.device(name, "sky130_fd_pr__cap_mim_m3_1", x, uy, w=wu, l=lu)
    x0 = ux - wu / 2 - 0.93
    t.box("metal3", xfeed - 0.3, yd - 0.3, x0 - 0.55, yd + 0.3, "x: feed to the plates")
    t.box("metal3", x0 - 0.6, uy - lu / 2 - 0.2, x0 + 0.1, uy + lu / 2 + 0.2, "x: plate extension")
    t.via(xfeed, yd, 2, 3, "x: feed via")
    # dummy x strip left of C2, as each C1 unit has its neighbour's strip on its left
    t.box("metal4", ux - pitch + wu / 2 + 0.43, uy - lu / 2 - 0.14, ux - pitch + wu / 2 + 0.91,
          uy + lu / 2 + 0.14, "x: dummy strip (matching)")
    t.box("via3", ux - pitch + wu / 2 + 0.51, uy - lu / 2 - 0.06, ux - pitch + wu / 2 + 0.83,
          uy + lu / 2 + 0.06, "x: dummy strip (matching)")
    top = uy + lu / 2 - 0.2                                        # top of the top-plate metal4
    stub = lambda x: (x - wu / 2 - 0.05, x - wu / 2 + 0.75)      # noqa: E731 - stub x range
    ym = uy + lu / 2 + 0.2 + 5.0                                   # m bar: above the plates
    for name, x in cells:
        a, b = stub(x)
        t.box("metal4", a, uy, b, ym if name != "XC2" else ym, f"{'out' if name == 'XC2' else 'm'}: stub of {name}")

    # ------------------------------------------------------------ R1 above the C1 units
    r1 = res_geometry(5.73, p["lr1"])
    xs1 = (ux + 1.5 * pitch)
    ys1 = ym + r1["pad_c"]
    t.say("R1: m (bottom) to vss (top)")
    t.device("XR1", "sky130_fd_pr__res_high_po_5p73", xs1, ys1, l=p["lr1"])
    a1, _ = stub(ux + pitch)
    _, b2 = stub(ux + 2 * pitch)
    t.box("metal4", a1, ym - 0.3, b2, ym + 0.3, "m: bar joining C1A and C1B")
    t.via(xs1, ym, 1, 4, "m: stack onto R1 bottom pad", m1pad=(0.5, 0.5))
    yv1 = ys1 + r1["pad_c"]
    xrail = ux + 2 * pitch + wu / 2 + 0.93 + 0.6
    t.via(xs1 + r1["pad_x"] - 0.4, yv1, 1, 2, "vss: R1 top pad", m1pad=(0.5, 0.5))
    t.hwire("metal2", xs1 + r1["pad_x"] - 0.4, xrail, yv1, 0.4, "vss: from R1")

    # ------------------------------------------------------------ top and bottom edges, pins
    ytop = max(ytop_cin, yq + r2["ring_y"], ys1 + r1["ring_y"]) + 0.3
    ybot = -yring_a - 0.9
    t.vwire("metal2", x_sv, ys_, ybot, 0.32, "vss: Ma sources to the rail")
    t.vwire("metal2", xrail, yv1, ybot, 0.4, "vss: right side down")
    t.hwire("metal2", x_sv, xrail, ybot, 0.4, "vss: rail")
    t.vwire("metal2", xq, yq + r2["pad_c"], ytop, 0.4, "vdd: up to the pin")
    a, b = stub(ux)
    t.box("metal4", a, ym, b, ytop, "out: stub up to the pin")
    t.pin("in", "metal3", cx - 0.5, ytop_cin - 0.4, cx + 0.5, ytop_cin - 0.2, 1)
    t.pin("out", "metal4", a, ytop - 0.4, b, ytop, 2)
    t.pin("m", "metal4", a1, ym - 0.3, a1 + 0.8, ym + 0.3, 3)
    t.pin("vdd", "metal2", xq - 0.2, ytop - 0.4, xq + 0.2, ytop, 4)
    t.pin("vss", "metal2", x_sv, ybot - 0.2, x_sv + 0.8, ybot + 0.2, 5)
    t.pin("ib", "metal1", xb - 0.5, yib - 0.115, xb - 0.1, yib + 0.115, 6)
    return t.text("current_generator", names)
