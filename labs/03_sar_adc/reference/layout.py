"""Layout of the SAR ADC (reference): Python that writes the Magic Tcl of its cells.

``dac(params)`` draws ``sar_dac``: the 255 + 1 unit capacitors of the binary array and a ring
of dummy units, common-centroid. ``params`` are the ``.param`` values of sar_adc.spice (um).

The array (16 x 16 active units inside an 18 x 18 grid; the outer ring is dummies):

- Each unit is drawn here, not by the kit's generator (whose cell carries a via3 column for
  its bottom plate): a metal3 bottom plate, the MiM (``mimcap``) wu x wu, its top-plate
  contact (``mimcapcontact``, 0.2 um inside) under a metal4 pad, and a via4 to metal5.
  Extraction sees each as one sky130_fd_pr__cap_mim_m3_1 of W = L = wu.
- Pitch: a MiM keeps 1.34 um from any other net's metal3 (capm.11), and a via2 keeps 0.1 um
  from a MiM (capm.8), so every plate has a 0.45 um rim on its left for the via2 down to its
  bit line: columns wu + 1.79 um apart, rows wu + 1.54 um.
- Common centroid: b7 (128 units) fills rows 0, 2, 4, 6, 9, 11, 13, 15, b6 rows 1, 5, 10, 14,
  b5 rows 3 and 12 (each set symmetric about the centre line, each row spanning the whole
  width), and the centre rows 7 and 8 hold b4..b1, b0 and the dummy unit bd point-symmetric
  about the centre: every bit's centroid is the array's centre, so a linear gradient of the
  capacitance per area moves every weight by the same factor (the handout's gradient lesson).
- Same surroundings: every unit, active or dummy, has the same plate, pad and neighbours'
  geometry; the dummies' plates and top plates are tied to avss (their bottom plates by a
  metal3 tab and via3 onto the metal4 ground ring, their top plates by metal4).
- Bit lines never see the top plate: each unit's via2 drops to its bit's metal2 track, which
  runs under the row's metal3 plates (they shield it from above) and, across the gaps between
  plates, under a grounded metal4 grid that fills every gap between the top-plate pads. The
  top plate runs on metal5 strips along the rows, above that grid, to a spine on the right.
  The tracks end on one metal1 bus per bit left of the array; the pins are at the bottom.
"""

from __future__ import annotations

from anabist.drawing import Tcl

N = 16                      # active units per side: 255 + 1
BITS = ["bd", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7"]
PINS = ["top", "b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "bd", "avss"]
R = 0.2                     # metal3 beyond the MiM (capm enclosure): right, top, bottom
VR = 0.45                   # metal3 left of the MiM, for the via2 (capm.8)
CAPM11 = 1.34               # a MiM keeps 1.34 um from another net's metal3
M2P = 0.42                  # bit-line tracks under a row (metal2 0.14 um wide)
BUS_P = 0.6                 # metal1 bit buses left of the array
M4SP = 0.5                  # metal4 pad to the ground grid (met4.5a/b ask 0.4 near wide metal4)


def placement() -> list[list[str]]:
    """The bit of each active unit, grid[row][column], row 0 at the bottom."""
    rows = {r: "b7" for r in (0, 2, 4, 6, 9, 11, 13, 15)}
    rows.update({r: "b6" for r in (1, 5, 10, 14)})
    rows.update({r: "b5" for r in (3, 12)})
    grid = [[rows.get(r, "") for _ in range(N)] for r in range(N)]
    # row 8 is row 7 turned about the centre (its b0 becomes bd): point symmetry
    row7 = ["b4", "b3", "b4", "b2", "b4", "b3", "b4", "b1", "b0", "b4", "b3", "b4", "b2", "b4", "b3", "b4"]
    grid[7] = row7
    grid[8] = ["bd" if b == "b0" else b for b in reversed(row7)]
    return grid


def dac(params: dict, grid: list[list[str]] | None = None, cell: str = "sar_dac") -> str:
    grid = grid or placement()
    n = len(grid)
    wu = params["wu"]
    h = wu / 2
    px = round(wu + VR + CAPM11 + 0.004, 2)        # column pitch
    py = round(wu + R + CAPM11 + 0.004, 2)         # row pitch
    pd = h - 0.195                                 # metal4 pad over the top-plate contact (half)
    t = Tcl()

    def c(i, j):
        return (i + 1) * px, (j + 1) * py

    xlo, xhi = c(-1, 0)[0] - h - VR, c(n, 0)[0] + h + R
    ylo, yhi = c(0, -1)[1] - h - R, c(0, n)[1] + h + R
    t.say(f"sar_dac: {n} x {n} units of {wu} um and a ring of dummies; pitch {px} x {py} um")
    for j in range(-1, n + 1):
        for i in range(-1, n + 1):
            cx, cy = c(i, j)
            t.box("metal3", cx - h - VR, cy - h - R, cx + h + R, cy + h + R)
            t.box("mimcap", cx - h, cy - h, cx + h, cy + h)
            t.box("mimcapcontact", cx - h + 0.2, cy - h + 0.2, cx + h - 0.2, cy + h - 0.2)
            t.box("metal4", cx - pd, cy - pd, cx + pd, cy + pd)
            if 0 <= i < n and 0 <= j < n:
                t.box("via4", cx - 0.59, cy - 0.59, cx + 0.59, cy + 0.59)
                continue
            t.box("metal4", cx - px / 2, cy - py / 2, cx + px / 2, cy + py / 2, "dummy: top plate to avss")
            dx = -1 if i == -1 else (1 if i == n else 0)
            dy = 0 if dx else (-1 if j == -1 else 1)
            ex = cx + dx * (h + (VR if dx < 0 else R) + 0.35)
            ey = cy + dy * (h + R + 0.35)
            t.box("metal3", min(cx, ex) - 0.25, min(cy, ey) - 0.25, max(cx, ex) + 0.25, max(cy, ey) + 0.25,
                  "dummy: bottom plate tab")
            t.box("via3", ex - 0.16, ey - 0.16, ex + 0.16, ey + 0.16, "dummy: bottom plate to avss")
    # grounded metal4: a grid in the gaps between the top-plate pads, and a ring around
    for k in range(-1, n + 1):
        x, y = c(k, k)
        t.box("metal4", x + pd + M4SP, ylo, x + px - pd - M4SP, yhi, "avss grid")
        t.box("metal4", xlo, y + pd + M4SP, xhi, y + py - pd - M4SP, "avss grid")
    t.box("metal4", xlo - 1.0, ylo - 1.0, xhi + 1.0, ylo, "avss ring")
    t.box("metal4", xlo - 1.0, yhi, xhi + 1.0, yhi + 1.0, "avss ring")
    t.box("metal4", xlo - 1.0, ylo, xlo, yhi, "avss ring")
    t.box("metal4", xhi, ylo, xhi + 1.0, yhi, "avss ring")
    # bottom plates: a via2 in each plate's left rim onto its bit's metal2 track under the row;
    # each track runs left to its bit's metal1 bus
    bus = {b: xlo - 1.6 - k * BUS_P for k, b in enumerate(BITS)}
    top_y: dict[str, float] = {}
    for j in range(n):
        cy = c(0, j)[1]
        nets = [b for b in BITS if b in grid[j]]
        ys = {b: cy + (k - (len(nets) - 1) / 2) * M2P for k, b in enumerate(nets)}
        for b in nets:
            y = ys[b]
            top_y[b] = max(top_y.get(b, y), y)
            last = max(i for i in range(n) if grid[j][i] == b)
            t.box("metal2", bus[b], y - 0.07, c(last, j)[0] - h - 0.24, y + 0.07, f"{b}: track")
            t.box("metal2", bus[b] - 0.215, y - 0.185, bus[b] + 0.215, y + 0.185)
            t.box("via1", bus[b] - 0.13, y - 0.13, bus[b] + 0.13, y + 0.13, f"{b}: track to bus")
            t.box("metal1", bus[b] - 0.19, y - 0.16, bus[b] + 0.19, y + 0.16)
        for i in range(n):
            b = grid[j][i]
            xv, y = c(i, j)[0] - h - 0.24, ys[b]
            t.box("metal2", xv - 0.225, y - 0.18, xv + 0.225, y + 0.18)
            t.box("via2", xv - 0.14, y - 0.14, xv + 0.14, y + 0.14, f"{b}: unit ({i}, {j})")
    ybot = ylo - 2.5
    for b, x in bus.items():
        if b in top_y:
            t.box("metal1", x - 0.1, ybot, x + 0.1, top_y[b] + 0.16, f"{b}: bus")
            t.pin(b, "metal1", x - 0.1, ybot, x + 0.1, ybot + 0.4, PINS.index(b) + 1)
    # top plate: a metal5 strip along each active row (above the avss grid), a spine on the right
    for j in range(n):
        y = c(0, j)[1]
        t.box("metal5", xlo, y - 0.8, xhi + 3.6, y + 0.8, "top: row strip")
    t.box("metal5", xhi + 2.0, c(0, 0)[1] - 0.8, xhi + 3.6, c(0, n - 1)[1] + 0.8, "top: spine")
    t.pin("top", "metal5", xhi + 2.0, c(0, 0)[1] - 0.8, xhi + 3.6, c(0, 0)[1] + 0.8, PINS.index("top") + 1)
    t.pin("avss", "metal4", xlo - 1.0, ylo - 1.0, xlo, ylo, PINS.index("avss") + 1)
    return t.text(cell)
