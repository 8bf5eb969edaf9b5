"""Layout of your test-current generator: Python that writes the Magic Tcl (skeleton).

The checker calls ``tcl(params)`` with the ``.param`` values of your generator.spice (um)
and runs the Tcl it returns inside Magic (sky130A), in a fresh cell ``current_generator``.
It then runs the full DRC deck, extracts the cell (LVS, C and R+C) and compares it with
your schematic in netgen, pins and device sizes included.

What to draw (see the reference handout, section "Layout"):
  1. every device with the kit's generator, e.g.
       set XMA [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2.5 l 0.15 nf 8]
     (w is the width of ONE finger in Magic; W in SPICE is the total), then place it;
  2. the wiring with ``pb`` (metal1..metal4, via1..via3): the divider units as identical cells,
     one instance per unit, on one metal3 plate (their bottom plates = x);
  3. the six pins in the subckt's order with ``pin`` (label on paint of the top cell).

Useful facts: a label is only a pin if it sits on paint of the same cell (``pin`` paints it);
Magic's sky130 via1 is 0.26 um square and wants metal1 0.03 um beyond it in one direction;
MiM caps keep 1.34 um from metal3 of another net (capm.11).
"""

HELPERS = """\
proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }
proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer; label $name c $layer; port make $idx }
"""


def tcl(params: dict) -> str:
    lines = [HELPERS]
    # 1. devices, e.g.
    # lines.append(f"set XMA [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 "
    #              f"w {params['wfa']} l {params['la']} nf {int(params['nfa'])}]")
    # lines.append("load current_generator")
    # lines.append("set iXMA [place $XMA 0 0]")
    # 2. wiring:   lines.append("pb metal1 x1 y1 x2 y2")
    # 3. pins:     lines.append("pin in metal3 x1 y1 x2 y2 1")  ... in out m vdd vss ib = 1..6
    raise NotImplementedError("draw the cell: place the devices, wire them and add the six pins "
                              "(in out m vdd vss ib), then return the Tcl")
    return "\n".join(lines)
