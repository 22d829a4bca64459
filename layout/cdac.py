"""Elmtap cdac layout: both sides' capacitor arrays in one common-centroid block (gdstk).

    python3 layout/cdac.py build/layout/cdac.gds [docs/cdac_layout.png]

Writes the GDS (and, if named, a small PNG of it). Every cap_cmim is drawn as the kit's KLayout
PCell (sg13g2_pycell_lib/ihp/cmim_code.py) draws it: MIM, Metal5 enclosing it by 0.6 um (MIM.c),
Vmim squares of 0.42 um, 0.84 um apart, 0.36 um inside the MIM (MIM.d), and the TopMetal1 plate
over them. PLUS (the MIM top plate, through Vmim on TopMetal1) goes to the quiet nodes (top, lsb);
MINUS (Metal5) to the driven ports, through Via4 to Metal4 stubs, Metal3 tracks under each row
and Metal4 buses under the dummy columns; the trim shunts' free plates straight down on Metal4 to
their ports. Rows, bottom to top: dummy ring, trim shunts, LSB rows
r1..r8, a band with the LSB stripes' vias and a grounded TopMetal1 shield, MSB rows m0 (with the
bridges) and m1, a band with the top stripes' vias, dummy ring. Columns 0..7 are P P N N P P N N;
the N half is the P half mirrored, so both sides see the same wiring. Notes: docs/layout.md.
"""
import sys

import gdstk

GRID = 0.005
MIM, VMIM, M5, TM1, TV1, V4, M4, V3, M3 = (36, 0), (129, 0), (67, 0), (126, 0), (125, 0), (66, 0), (50, 0), (49, 0), (30, 0)
PIN, TEXT = 2, 25                     # the kit's pin and text datatypes (sg13g2 cells: text on 8/25)

CU = 5.7                              # unit: 50 fF (spice/cdac.sp)
# b5's unit is 0.02 um smaller (0.35 fF, 0.7 %): units in the upper MSB row m1 couple about 0.48 fF
# more to the top through their bottom plates than those in m0 (extraction, docs/layout.md); b7
# and b6 have half their units in m1, b5 its only one, so it is trimmed to their mean
C5 = 5.68
CB = 5.99                             # bridge (b5 and the LSB sub-array trimmed alike)
TRIM = [2.215, 2.965, 4.08, 5.7]      # trim0..trim3 shunts
PX, PY = 7.5, 8.0                     # column and row pitch: Metal5 0.6 um apart, TopMetal1 2.46 um
STRIPE = 2.0                          # TopMetal1 between the plates of a column (>= 1.64, TM1.a)
MID = (7 * PX + CU) / 2               # mirror axis between P and N halves
XS = CU / 2                           # a cell's centre line: stubs, vias and stripes

COLS = "PPNNPPNN"
P_COLS = [c for c in range(8) if COLS[c] == "P"]

# Bit of each P position (column, row); N is the mirror (7 - column, same row). Rows 1..8 are the
# LSB rows, 9 and 10 the MSB rows m0, m1. Each bit's units are paired about the P centroid
# (column 2.5, row 4.5 in the LSB rows, row 9.5 in the MSB rows).
P_BITS = {}
for r in range(1, 9):
    P_BITS[(1, r)] = P_BITS[(4, 9 - r)] = "b4"
    P_BITS[(0, r) if r % 2 else (5, r)] = "b3"
for (c, r), bit in {(0, 2): "b2", (5, 7): "b2", (0, 8): "b2", (5, 1): "b2",
                    (0, 6): "b1", (5, 3): "b1", (0, 4): "b0", (5, 5): "bt"}.items():
    P_BITS[(c, r)] = bit
P_BITS.update({(1, 9): "b7", (4, 10): "b7", (1, 10): "b7", (4, 9): "b7",
               (0, 10): "b6", (5, 9): "b6", (5, 10): "b5", (0, 9): "bridge"})
P_TRIM = {0: 3, 1: 2, 4: 1, 5: 0}     # trim row: column -> shunt k
PAIRS = [(0, 1), (4, 5)]              # P columns side by side, joined on TopMetal1
LINK_COLS = (1, 4)                    # the pairs' inner columns, joined on Metal3
BRIDGE_COL = 0


def g(v):
    return round(round(v / GRID) * GRID, 4)


class Shapes:
    """Rectangles and labels of one part; a part of side N is drawn mirrored about MID."""

    def __init__(self, mirror=False):
        self.mirror = mirror
        self.shapes = []              # (layer, x1, y1, x2, y2)
        self.labels = []              # (layer, text, x1, y1, x2, y2)

    def _x(self, x1, x2):
        if self.mirror:
            x1, x2 = 2 * MID - x1, 2 * MID - x2
        return g(min(x1, x2)), g(max(x1, x2))

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self._x(x1, x2)
        self.shapes.append((layer, x1, g(min(y1, y2)), x2, g(max(y1, y2))))

    def label(self, layer, text, x1, y1, x2, y2):
        x1, x2 = self._x(x1, x2)
        self.labels.append((layer, text, x1, g(y1), x2, g(y2)))


def cmim(h, mx, my, s, m5_bottom=None):
    """One cap_cmim of side s with its MIM's lower-left corner at (mx, my), as the PCell draws it."""
    n = int((s - 0.72 + 0.84) / 1.26 + 0.001)
    off = int(((s - (n * 1.26 - 0.84 + 0.72)) / 2) / GRID + 1e-6) * GRID
    h.rect(MIM, mx, my, mx + s, my + s)
    for i in range(n):
        for j in range(n):
            x, y = mx + 0.36 + off + 1.26 * i, my + 0.36 + off + 1.26 * j
            h.rect(VMIM, x, y, x + 0.42, y + 0.42)
    a, b = off + 0.36 - 0.42, off + 0.36 + n * 1.26 - 0.42   # TopMetal1 0.42 um round the Vmim (TV1.d)
    h.rect(TM1, mx + a, my + a, mx + b, my + b)
    h.rect(M5, mx - 0.6, my - 0.6 if m5_bottom is None else m5_bottom, mx + s + 0.6, my + s + 0.6)
    return (mx + a, my + a, mx + b, my + b)


def drop(h, x0, y_via, y_track, via3=True):
    """Two Via4s under a plate (0.81 um or more from its MIM) on a Metal4 landing, a Metal4 stub to
    y_track, and there a Via3 to the Metal3 track."""
    for dx in (-0.59, 0.40):
        h.rect(V4, x0 + XS + dx, y_via, x0 + XS + dx + 0.19, y_via + 0.19)
    h.rect(M4, x0 + XS - 0.64, y_via - 0.05, x0 + XS + 0.64, y_via + 0.24)
    h.rect(M4, x0 + XS - 0.15, min(y_via - 0.05, y_track - 0.145), x0 + XS + 0.15, max(y_via + 0.24, y_track + 0.145))
    if via3:
        h.rect(V3, x0 + XS - 0.095, y_track - 0.095, x0 + XS + 0.095, y_track + 0.095)


# Vertical places (um): rows' origins are their unit MIMs' lower edges.
Y_ROW = {r: PY * (r + 1) for r in range(0, 9)}          # trim row r0 and LSB rows r1..r8
LAND = (6.9, 7.9)                                       # via landing above a row (Metal5), 0.6 over its plates
TV1_Y = 7.1                                             # TopVia1 on the landing
EXT = TV1_Y + 0.84                                      # a stripe's end: TopVia1 enclosed by 0.42 (TV1.d)
SHIELD = (EXT + 1.64, EXT + 3.28)                       # grounded TopMetal1 strip above the LSB rows
Y_ROW[9] = g(Y_ROW[8] + SHIELD[1] + 1.64 - 0.33)         # m0: its plates 1.64 um above the strip
Y_ROW[10] = Y_ROW[9] + PY                               # m1
LSB_LINK = (8.4, 9.0)                                   # P and N Metal3 links above r8 (lsb: cheap)
TOP_LINK = (LAND[1] + 4.5, LAND[1] + 7.0)               # above m1, 4.5 um clear of all but each other
Y_RING = (0.0, g(Y_ROW[10] + TOP_LINK[1] + 0.15 + 4.5 + 1.3))  # dummy rows
Y_PORT = -3.0                                           # bottom-plate ports


def side(mirror):
    """One side's cells, its wiring and its ports; N (mirror) is P drawn mirrored, its Metal3 moved
    up by 0.6 um so that the two sides' tracks, which overlap in x, do not meet."""
    h = Shapes(mirror)
    sfx, dy = ("n", 0.6) if mirror else ("p", 0.0)
    name = {"b7": "b%s7", "b6": "b%s6", "b5": "b%s5", "b4": "b%s4", "b3": "b%s3", "b2": "b%s2",
            "b1": "b%s1", "b0": "b%s0", "bt": "bt%s"}
    net_of = {k: v % sfx for k, v in name.items()}
    nets = [net_of[b] for b in ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt")]
    bus_x = {n: -7.8 + 0.7 * i for i, n in enumerate(nets)}      # Metal4 under the dummy column
    bus_top = {}
    for r in range(0, 11):
        y0 = Y_ROW[r]
        cells = []                                                 # (column, kind, net, size)
        for c in P_COLS:
            if r == 0:
                k = P_TRIM[c]
                cells.append((c, "trim", "f%s%d" % (sfx, k), TRIM[k]))
            elif P_BITS[(c, r)] == "bridge":
                cells.append((c, "bridge", None, CB))
            else:
                cells.append((c, "unit", net_of[P_BITS[(c, r)]], C5 if P_BITS[(c, r)] == "b5" else CU))
        row_nets = []
        for c, kind, n, size in cells:
            if n and n not in row_nets and kind == "unit":
                row_nets.append(n)
        track = {n: y0 + 0.2 + 1.2 * i + dy for i, n in enumerate(row_nets)}
        reach = {}
        for c, kind, n, size in cells:
            x0 = c * PX
            mx, my = g(x0 + XS - size / 2), g(y0 + XS - size / 2)
            if kind == "bridge":               # PLUS on top, MINUS (Metal5) strapped to the LSB band
                pad = cmim(h, mx, my, size)
                h.rect(M5, x0 + XS - 0.85, Y_ROW[8] + LAND[0], x0 + XS + 0.85, my)
            elif kind == "trim":               # free plate straight down to its port: little wire on it
                pad = cmim(h, mx, my, size, m5_bottom=my - 1.1)
                drop(h, x0, my - 1.0, Y_PORT + 0.145, via3=False)
                h.rect((M4[0], PIN), x0 + XS - 0.15, Y_PORT, x0 + XS + 0.15, Y_PORT + 1.0)
                h.label((M4[0], TEXT), n, x0 + XS - 0.15, Y_PORT, x0 + XS + 0.15, Y_PORT + 1.0)
            else:
                pad = cmim(h, mx, my, size, m5_bottom=my - 1.1)
                drop(h, x0, my - 1.0, track[n])
                reach[n] = x0 + XS + 0.145
            h.rect(TM1, *pad)
            if kind == "trim":                 # the stripe covers the pad (the 1/8 shunt's is 1.26 um)
                h.rect(TM1, x0 + XS - STRIPE / 2, pad[1], x0 + XS + STRIPE / 2, pad[3])
        for n, yt in track.items():
            h.rect(M3, bus_x[n] - 0.05, yt - 0.15, reach[n], yt + 0.15)
            h.rect(V3, bus_x[n] + 0.03, yt - 0.095, bus_x[n] + 0.22, yt + 0.095)
            bus_top[n] = max(bus_top.get(n, -1e9), yt + 0.15)
    for n, x in bus_x.items():
        h.rect(M4, x, Y_PORT, x + 0.25, bus_top[n])
        h.rect((M4[0], PIN), x, Y_PORT, x + 0.25, Y_PORT + 1.0)
        h.label((M4[0], TEXT), n, x, Y_PORT, x + 0.25, Y_PORT + 1.0)

    # each column's TopMetal1 stripe (lsb: trim row to the LSB band; top: m0 to the band above m1)
    # ending on a TopVia1 and a Metal5 landing; the side's two column pairs are joined on
    # TopMetal1 and the pairs by one Metal3 link from their inner columns (Via4, a Metal4 stub,
    # Via3). The sides' links overlap by one column: N's runs higher, and P's stubs run as high
    # as N's so that both sides carry the same metal.
    for kind, y_lo, y_b, link in (("lsb", Y_ROW[0] + XS, Y_ROW[8], LSB_LINK), ("top", Y_ROW[9] + 0.33, Y_ROW[10], TOP_LINK)):
        y_link = y_b + link[1 if mirror else 0]
        for c in P_COLS:
            x0 = c * PX
            h.rect(TM1, x0 + XS - STRIPE / 2, y_lo, x0 + XS + STRIPE / 2, y_b + EXT)
            h.rect(M5, x0 + XS - 0.85, y_b + LAND[0], x0 + XS + 0.85, y_b + LAND[1])
            h.rect(TV1, x0 + XS - 0.21, y_b + TV1_Y, x0 + XS + 0.21, y_b + TV1_Y + 0.42)
        for c0, c1 in PAIRS:
            h.rect(TM1, c0 * PX + XS - STRIPE / 2, y_b + 5.37 - 1.64, c1 * PX + XS + STRIPE / 2, y_b + EXT)
        for c in LINK_COLS:
            x0 = c * PX
            for v in (0.15, 0.65):
                h.rect(V4, x0 + XS - 0.75, y_b + LAND[0] + v, x0 + XS - 0.56, y_b + LAND[0] + v + 0.19)
            h.rect(M4, x0 + XS - 0.80, y_b + LAND[0] + 0.10, x0 + XS - 0.51, y_b + link[1] + 0.145)
            h.rect(V3, x0 + XS - 0.75, y_link - 0.095, x0 + XS - 0.56, y_link + 0.095)
        h.rect(M3, LINK_COLS[0] * PX + XS - 0.80, y_link - 0.15, LINK_COLS[1] * PX + XS - 0.51, y_link + 0.15)
        x0 = BRIDGE_COL * PX
        pin = (x0 + XS - STRIPE / 2, y_b + EXT - 1.0, x0 + XS + STRIPE / 2, y_b + EXT)
        h.rect((TM1[0], PIN), *pin)
        h.label((TM1[0], TEXT), kind + sfx, *pin)
    return h


def shared():
    """Dummies (the ring: columns -1 and 8, the bottom and top rows), each tied to vss by its own
    TopVia1, their TopMetal1 joined into one grounded ring, and the shield strip."""
    s = Shapes()
    for y0 in [Y_RING[0]] + [Y_ROW[r] for r in range(0, 11)] + [Y_RING[1]]:
        for c in (range(-1, 9) if y0 in Y_RING else (-1, 8)):
            x0 = c * PX
            cmim(s, x0, y0, CU, m5_bottom=y0 - 1.3)
            s.rect(TV1, x0 + XS - 0.21, y0 - 1.2, x0 + XS + 0.21, y0 - 0.78)
            s.rect(TM1, x0 + XS - 0.82, y0 - 1.62, x0 + XS + 0.82, y0 + 0.33)
    x_l, x_r = -PX + 0.33, 8 * PX + 5.37
    for y0 in Y_RING:
        s.rect(TM1, x_l, y0 + 0.33, x_r, y0 + 5.37)
    for c in (-1, 8):
        s.rect(TM1, c * PX + 0.33, Y_RING[0] + 0.33, c * PX + 5.37, Y_RING[1] + 5.37)
    s.rect(TM1, x_l, Y_ROW[8] + SHIELD[0], x_r, Y_ROW[8] + SHIELD[1])
    s.rect((TM1[0], PIN), x_l, Y_RING[0] + 0.33, x_l + 3.0, Y_RING[0] + 3.33)
    s.label((TM1[0], TEXT), "vss", x_l, Y_RING[0] + 0.33, x_l + 3.0, Y_RING[0] + 3.33)
    return s


def build():
    return [side(False), side(True), shared()]


def write(parts, gds, png=None):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("cdac")
    by_layer = {}
    for part in parts:
        for (layer, x1, y1, x2, y2) in part.shapes:
            by_layer.setdefault(layer, []).append(gdstk.rectangle((x1, y1), (x2, y2)))
        for (layer, text, x1, y1, x2, y2) in part.labels:
            cell.add(gdstk.Label(text, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer[0], texttype=layer[1]))
    for (l, d), polys in sorted(by_layer.items()):
        for p in gdstk.boolean(polys, [], "or", precision=1e-4, layer=l, datatype=d):
            cell.add(p)
    lib.write_gds(gds)
    x1, y1 = cell.bounding_box()[0]
    x2, y2 = cell.bounding_box()[1]
    print("cdac: %.2f x %.2f um = %.0f um2" % (x2 - x1, y2 - y1, (x2 - x1) * (y2 - y1)))
    if png:
        draw(cell, png)


def draw(cell, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon
    colours = [(M3, "#d0a000", 0.5), (M4, "#3080ff", 0.5), (M5, "#a0a0a0", 0.45),
               (MIM, "#c03030", 0.55), (TM1, "#20a040", 0.35)]
    fig, ax = plt.subplots(figsize=(4.2, 5.6), dpi=100)
    for (l, d), colour, alpha in colours:
        for p in cell.polygons:
            if p.layer == l and p.datatype == d:
                ax.add_patch(Polygon(p.points, closed=True, fc=colour, ec="none", alpha=alpha))
    (x1, y1), (x2, y2) = cell.bounding_box()
    ax.set_xlim(x1 - 1, x2 + 1)
    ax.set_ylim(y1 - 1, y2 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("cdac (layout/cdac.py): Metal3/4 yellow/blue, Metal5 grey,\nMIM red, TopMetal1 green",
                 fontsize=8)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    write(build(), sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
