"""Layout of your self-test block: Python that writes the Magic Tcl (skeleton).

The checker calls ``tcl(params)`` (cell ``st_amp``, the interface) and ``tcl_att(params)`` (cell
``st_att``, the attenuator) with the ``.param`` values of your self_test.spice (um), runs each
Tcl inside Magic (sky130A) in a fresh cell, then the full DRC deck, extraction (LVS, C and
R+C) and netgen LVS against your schematic, pins and sizes included.

What to draw (the handout's section "Layout"; the reference lays st_amp out as one row of
transistors, a routing channel with one metal2 track per net, a row of resistors and a row of
MiMs):
  1. every device with the kit's generator, e.g.
       set XA12 [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 10 l 0.5 nf 2 botc 0 viagb 100]
     (w is ONE finger's width in Magic; W in SPICE is the total), then place it;
  2. the wiring with ``pb`` (metal1..metal4, via1..via3);
  3. the pins in the subckt's order with ``pin``: st_amp: inm ino sm so az1 az2 t1 t4 t16 out vdd vss
     ib = 1..13; st_att: in out vss = 1..3.

Useful facts: a label is only a pin if it sits on paint of the same cell (``pin`` paints it);
via1 is 0.26 um square, via2 0.28, via3 0.32; MiM caps keep 1.34 um from metal3 of another
net (capm.11) and 0.84 um from each other (capm.2a); a MiM's bottom plate is reached on the
metal4 strip the generator draws on its right.
"""

HELPERS = """\
proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }
proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer; label $name c $layer; port make $idx }
"""


def tcl(params: dict) -> str:
    raise NotImplementedError("draw st_amp: place the devices, wire them and add the thirteen pins "
                              "(inm ino sm so az1 az2 t1 t4 t16 out vdd vss ib), then return the Tcl")


def tcl_att(params: dict) -> str:
    raise NotImplementedError("draw st_att: CA, CB and RB, and the three pins (in out vss)")
