"""Layout of your power detector: Python that writes the Magic Tcl (skeleton).

The checker calls ``tcl(params)`` with the ``.param`` values of your detector.spice (um) and
runs the Tcl it returns inside Magic (sky130A), in a fresh cell ``power_detector``. It then
runs the full DRC deck, extracts the cell (LVS, C and R+C) and compares it with your
schematic in netgen, pins and device sizes included. The extracted views are simulated
only when DRC is clean and LVS matches.

What to draw (see the handout, section "Layout"):
  1. every device with the kit's generator, e.g.
       set XM1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 4]
     (w is the width of ONE finger in Magic; W in SPICE is the total), then place it;
     long resistors lie down better: ``select cell $iXR2; rotate 90`` after placing;
  2. the wiring with ``pb`` (metal1..metal4, via1..via3); the filter and decoupling MiMs can
     share one metal3 plate (their bottom plates are all vss); CC needs its own (g);
  3. the six pins in the subckt's order with ``pin``: in out ref vdd vss ib = 1..6.

Useful facts: a label is only a pin if it sits on paint of the same cell (``pin`` paints it);
Magic's sky130 via1 is 0.26 um square and wants metal1 0.03 um beyond it in one direction;
MiM caps keep 1.34 um from metal3 of another net (capm.11) and 0.84 um from each other
(capm.2a); paint on a MiM's top plate must cover whole contact cuts (start 0.3 um inside).
"""

HELPERS = """\
proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }
proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer; label $name c $layer; port make $idx }
"""


def tcl(params: dict) -> str:
    lines = [HELPERS]
    # 1. devices, e.g.
    # lines.append(f"set XM1 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 "
    #              f"w {params['wf']} l {params['lf']} nf {int(params['nf'])}]")
    # lines.append("load power_detector")
    # lines.append("set iXM1 [place $XM1 0 0]")
    # 2. wiring:   lines.append("pb metal1 x1 y1 x2 y2")
    # 3. pins:     lines.append("pin in metal4 x1 y1 x2 y2 1")  ... in out ref vdd vss ib = 1..6
    raise NotImplementedError("draw the cell: place the devices, wire them and add the six pins "
                              "(in out ref vdd vss ib), then return the Tcl")
    return "\n".join(lines)
