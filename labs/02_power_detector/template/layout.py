"""Layout of your power detector: Python that writes the Magic Tcl (skeleton).

The checker calls ``tcl(params)`` with the ``.param`` values of your detector.spice (um) and
runs the Tcl it returns inside Magic (sky130A), in a fresh cell ``power_detector``. It then
runs the full DRC deck, extracts the cell (LVS, C and R+C) and compares it with your
schematic in netgen, pins and device sizes included. The extracted views are simulated
only when DRC is clean and LVS matches.

It uses the course's Tcl writer, ``anabist.drawing.Tcl`` (the same the reference uses): ``box``,
``hwire``/``vwire``, ``via``, ``device`` (the kit's generators), ``pin``, and ``text(cell)``,
which orders the Tcl as Magic needs it; ``guard_ring`` and ``shield`` draw tap rings and
grounded plates. A layout script may import only a few standard modules and names from
anabist.drawing (python -m anabist grade says which line breaks the rule).

What to draw (see the handout, section "Layout"):
  1. every device with the kit's generator: ``t.device("XM1", "sky130_fd_pr__nfet_01v8", x, y,
     w=8, l=0.15, nf=4)`` (w is the width of ONE finger in Magic; W in SPICE is the total);
     long resistors lie down better: ``rotate=(w, h)`` turns one 90 degrees;
  2. the wiring with ``t.box``/``t.hwire``/``t.vwire`` (metal1..metal4) and ``t.via``; the
     filter and decoupling MiMs can share one metal3 plate (their bottom plates are all vss);
     CC needs its own (g);
  3. the six pins in the subckt's order with ``t.pin``: in out ref vdd vss ib = 1..6.

Useful facts: a label is only a pin if it sits on paint of the same cell (``pin`` paints it);
Magic's sky130 via1 is 0.26 um square and wants metal1 0.03 um beyond it in one direction;
MiM caps keep 1.34 um from metal3 of another net (capm.11) and 0.84 um from each other
(capm.2a); paint on a MiM's top plate must cover whole contact cuts (start 0.3 um inside).
"""

from anabist.drawing import Tcl


def tcl(params: dict) -> str:
    t = Tcl()
    # 1. devices (placed centred at x, y; w is ONE finger's width in Magic), e.g.
    # t.device("XM1", "sky130_fd_pr__nfet_01v8", 0.0, 0.0, w=params["wf"], l=params["lf"], nf=int(params["nf"]))
    # 2. wiring: t.box("metal1", x1, y1, x2, y2), t.hwire("metal2", x1, x2, y, w),
    #    t.vwire(...), t.via(x, y, 1, 2) (a via stack metal1 -> metal2 with its pads)
    # 3. pins in the subckt's order: t.pin("in", "metal3", x1, y1, x2, y2, 1) ... in out ref vdd vss ib = 1..6
    raise NotImplementedError("draw the cell: place the devices, wire them and add the six pins "
                              "(in out ref vdd vss ib), then return the Tcl")
    return t.text("power_detector")
