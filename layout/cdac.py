"""Binas CDAC array"""
import sys

import klayout.db as db

# Layers (GDS layer, datatype)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3, CAPM = (70, 20), (70, 44), (89, 44)
MET4 = (71, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# Unit, in um, after Magic's sky130::sky130_fd_pr__cap_mim_m3_1_draw for w = l = 3
CAP = 3.0          # capm side
ENC = 0.2          # met3 plate around capm
PAD = 0.195        # met4 pad inset from the capm edge
VIA = 0.2          # via2 and via3 side

# Grid. A row gap holds the stub of the unit north of it, which must keep 1.34 um from the capm
# south of it (Magic capm.11), so rows sit wider apart than columns.
GAP_X = 1.54
GAP_Y = 1.77
PITCH_X = CAP + GAP_X
PITCH_Y = CAP + GAP_Y

# Stub: a met3 tab on the plate's south edge, on the side away from the spine, with two via2
# 0.16 um clear of the capm onto a met2 landing. Magic measures capm.8 from the via2's own met2
# and met3 surround, so a cut 0.1 um from the capm fails.
TAB = (0.1, 0.83, 0.425)      # from and to, inward from the capm's outer edge, and depth below the capm
STUB_VIAS = (0.165, 0.565)    # west edges of the two via2, inward from the outer edge
STUB_Y = (-0.36, -0.16)
LANDING = (0.08, 0.85, 0.40, 0.12)

# Met2 tracks run south under the merged met3 of the dummy column beside each core column, so
# that no track crosses a gap under a top plate. A run's lane lies the further from its own column
# the further north the run starts.
TRACK_W = 0.2
LANE_EDGE = 0.1               # first lane's centre, inward from the dummy capm's edge
LANE_PITCH = 0.4
HOST = {"M0": "DW", "M1": "D1", "L0": "D1", "L1": "D2", "M2": "D2", "M3": "DC"}

SPINE_W = 0.3                 # met4 spine in the gap of each M pair, and over each L column
LINK_W = 0.3                  # met4 from a pad to its spine
TIE_W = 0.8                   # met4 from a dummy's pad to its two via3
SMALL_VIAS = 3                # via3 rows under a core unit's pad, which keeps its met4 small
SMALL_INSET = 0.935

# Bridge: one unit whose lsb_p pad is drawn BRIDGE_PAD square over its top_p plate. Trimming in
# wiring and not in capm area keeps the trim at every MIM corner. Near 1.85 um, every 0.01 um of
# pad side moves the bridge by 0.0043 fF and bits 3 to 0 together by 0.0028 LSB at tt (0.65 LSB
# a fF of bridge); a longer capm moved them by 0.021 LSB every 0.005 um but split the corners.
BRIDGE_PAD = 1.85
BRIDGE_ENC = 0.4              # its plate, wider than a unit's so that the pad's fringe lands on it

ROWS = 8
BITS = [8, 7, 6, 5, 4, 3, 2, 1, 0]

# Bits of one half, south to north, per column. Each half is common-centroid about its centre,
# the gap of the L pair between rows 3 and 4: (column, row) maps to (mirror column, 7 - row),
# but bit 4 and bit 0, whose partners are the dummies "D". Row 0 and row 7 see a dummy on one
# side, so bits 8 and 7 put a quarter of their units there.
COLUMNS = {
    "M0": [8, 8, 8, 8, 8, 8, 8, 8],
    "M1": [7, 7, 7, 7, 4, 5, 6, 6],
    "L0": ["D", 1, 2, 2, 3, 3, 3, 3],
    "L1": [3, 3, 3, 3, 2, 2, 1, 0],
    "M2": [6, 6, 5, "D", 7, 7, 7, 7],
    "M3": [8, 8, 8, 8, 8, 8, 8, 8],
}

# Grid columns of the P half, west to east: a dummy column apart from every pair, so that no
# LSB plate lies near top_p and every M column has one dummy column beside it
GRID = ["DW", "M0", "M1", "D1", "L0", "L1", "D2", "M2", "M3", "DC"]
PAIRS = [("M0", "M1"), ("L0", "L1"), ("M2", "M3")]
OUTER = {"M0": -1, "M1": +1, "L0": -1, "L1": +1, "M2": -1, "M3": +1}  # side away from the spine


def column_x(name):
    """West edge of the capm of a P-half grid column."""
    return GRID.index(name) * PITCH_X


def row_y(row):
    """South edge of the capm of a row (-1 the south ring, 8 the north ring, 9 the bridge)."""
    return row * PITCH_Y


CENTRE = len(GRID) * PITCH_X - GAP_X / 2  # the line between the halves
WIDTH = 2 * CENTRE


def units(half="p"):
    """Every active unit as (bit, x, y) of its capm's centre, for one half."""
    found = []
    for name, column in COLUMNS.items():
        for row, bit in enumerate(column):
            if bit == "D":
                continue
            x = column_x(name) + CAP / 2
            found.append((bit, x if half == "p" else WIDTH - x, row_y(row) + CAP / 2))
    return found


def half_centre(half="p"):
    """Centre of one half's core: the gap of its L pair, between rows 3 and 4."""
    x = column_x("L0") + CAP + GAP_X / 2
    return (x if half == "p" else WIDTH - x, (row_y(0) + row_y(ROWS - 1) + CAP) / 2)


def runs(column):
    """Contiguous runs of one bit (or of dummies) in a column, south first: [(bit, first, last)]."""
    found = []
    for row, bit in enumerate(column):
        if found and found[-1][0] == bit:
            found[-1] = (bit, found[-1][1], row)
        else:
            found.append((bit, row, row))
    return found


def lane_x(name, index):
    """Centre of lane index of a core column, under its dummy column."""
    host = column_x(HOST[name])
    if GRID.index(name) < GRID.index(HOST[name]):
        return host + LANE_EDGE + LANE_PITCH * index
    return host + CAP - LANE_EDGE - LANE_PITCH * index


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("binas_cdac")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def both(self, layer, x1, y1, x2, y2):
        """A shape of the P half and its mirror image in the N half."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, WIDTH - x1, y1, WIDTH - x2, y2)

    def label(self, layer, text, x1, y1, x2, y2, pin=True):
        if pin:
            self.box(PIN[layer], x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def unit(self, x, y, length=CAP, vias=6, enc=ENC):
        """One MIM unit of both halves, capm lower-left at (x, y): capm, plate, via3 array and met4 pad."""
        self.both(CAPM, x, y, x + CAP, y + length)
        self.both(MET3, x - enc, y - enc, x + CAP + enc, y + length + enc)
        start_x = (CAP - 0.4 * vias + 0.2) / 2
        start_y = (length - 0.4 * vias + 0.2) / 2
        for i in range(vias):
            for j in range(vias):
                self.both(VIA3, x + start_x + 0.4 * i, y + start_y + 0.4 * j, x + start_x + 0.2 + 0.4 * i, y + start_y + 0.2 + 0.4 * j)
        inset = PAD if vias == 6 else start_x - 0.065
        self.both(MET4, x + inset, y + inset, x + CAP - inset, y + length - inset)

    def via_pair(self, layer, x, y, along_x=True):
        """Two vias centred on (x, y), side by side in x or in y."""
        for k in (-1, 1):
            cx, cy = (x + 0.2 * k, y) if along_x else (x, y + 0.2 * k)
            self.both(layer, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)


def inward(name, offset):
    """x of a point offset inward from the outer capm edge of a P-half column."""
    x = column_x(name)
    return x + offset if OUTER[name] < 0 else x + CAP - offset


def draw():
    d = Drawing()
    core = [name for name in GRID if name in COLUMNS]
    dummy_columns = [name for name in GRID if name not in COLUMNS]
    spine_x = {a: column_x(a) + CAP + GAP_X / 2 for a, _ in PAIRS}
    for a, b in PAIRS:
        spine_x[b] = spine_x[a]

    # Units: the core, the ring rows and the dummy columns
    for name in GRID:
        for row in range(-1, ROWS + 1):
            small = (name in COLUMNS and 0 <= row < ROWS) or name in ("D1", "D2")
            d.unit(column_x(name), row_y(row), vias=SMALL_VIAS if small else 6)

    # Stubs of the core units
    for name in core:
        for row in range(ROWS):
            y = row_y(row)
            d.both(MET3, inward(name, TAB[0]), y - TAB[2], inward(name, TAB[1]), y)
            for west in STUB_VIAS:
                d.both(VIA2, inward(name, west), y + STUB_Y[0], inward(name, west + VIA), y + STUB_Y[1])
            d.both(MET2, inward(name, LANDING[0]), y - LANDING[2], inward(name, LANDING[1]), y - LANDING[3])

    # Links from each M pad to its spine, and from each core dummy's pad to the pad of the dummy
    # column beside it
    for name in core:
        toward = -OUTER[name]
        for row, bit in enumerate(COLUMNS[name]):
            y = row_y(row)
            if bit == "D":
                host = column_x(HOST[name]) + CAP / 2
                d.both(MET4, inward(name, SMALL_INSET), y + CAP / 2 - LINK_W / 2, host, y + CAP / 2 + LINK_W / 2)
                continue
            if name.startswith("L"):
                continue
            pad_edge = column_x(name) + (CAP - SMALL_INSET if toward > 0 else SMALL_INSET)
            d.both(MET4, pad_edge, y + CAP / 2 - LINK_W / 2, spine_x[name], y + CAP / 2 + LINK_W / 2)

    # Tracks: from each stub a met2 jog under the dummy column, then south in the run's lane. A
    # core dummy's jog takes two via2 up to the dummy column's met3.
    y_bottom = row_y(-1) - 3 * GAP_Y
    tracks = {bit: [] for bit in BITS}  # x of every track of a bit, south of the array
    for name in core:
        for index, (bit, first, last) in enumerate(runs(COLUMNS[name])):
            x = lane_x(name, index)
            for row in range(first, last + 1):
                y = row_y(row)
                d.both(MET2, inward(name, LANDING[0]), y - LANDING[2], x, y - LANDING[3])
            if bit == "D":
                y = row_y(first)
                d.both(MET2, x - 0.14, y - 1.1, x + 0.14, y - LANDING[3])
                d.via_pair(VIA2, x, y - 0.7, along_x=False)
                continue
            d.both(MET2, x - TRACK_W / 2, y_bottom, x + TRACK_W / 2, row_y(last) - LANDING[3])
            tracks[bit].append(x)

    # Met4 top plates: a spine in the gap of each M pair, from past the south ring to the header,
    # and for the L pair a spine over each column, a bar across row 7 and a strap to the bridge.
    # The L side keeps its pads small and its met4 off the gaps to hold down lsb_p's parasitic.
    y_spine_south = row_y(-1) - GAP_Y
    y_bridge = row_y(ROWS + 1)
    y_plate = y_bridge + CAP
    y_header = (y_plate + 1.16, y_plate + 1.64)
    for a, b in PAIRS:
        if a.startswith("L"):
            continue
        d.both(MET4, spine_x[a] - SPINE_W / 2, y_spine_south, spine_x[a] + SPINE_W / 2, y_header[1])
    y_bar = row_y(ROWS - 1) + CAP / 2
    for name in ("L0", "L1"):
        xc = column_x(name) + CAP / 2
        first = next(row for row, bit in enumerate(COLUMNS[name]) if bit != "D")
        d.both(MET4, xc - SPINE_W / 2, row_y(first) + CAP / 2, xc + SPINE_W / 2, y_bar + SPINE_W / 2)
    d.both(MET4, column_x("L0") + CAP / 2, y_bar - SPINE_W / 2, column_x("L1") + CAP / 2, y_bar + SPINE_W / 2)
    d.both(MET4, spine_x["L0"] - SPINE_W / 2, y_bar, spine_x["L0"] + SPINE_W / 2, y_bridge + 1.0)

    # Vss: the ring rows and the dummy columns in one met3 grid, with the south ring grown into a
    # shield over the tracks for 8 um past the spines, the reach of Magic's fringe halo
    y_shield = y_spine_south - 8.0
    x_west = column_x("DW") - ENC
    d.both(MET3, x_west, y_shield, CENTRE, row_y(-1) + CAP + ENC)
    hole = (column_x("L0") + CAP + ENC, column_x("L1") - ENC)
    d.both(MET3, x_west, row_y(ROWS) - ENC, hole[0], row_y(ROWS) + CAP + ENC)
    d.both(MET3, hole[1], row_y(ROWS) - ENC, CENTRE, row_y(ROWS) + CAP + ENC)
    for name in dummy_columns:
        d.both(MET3, column_x(name) - ENC, row_y(-1), column_x(name) + CAP + ENC, row_y(ROWS) + CAP)
    d.box(MET3, CENTRE - GAP_X, row_y(-1), CENTRE + GAP_X, row_y(ROWS) + CAP)
    d.label(MET3, "vss", x_west, row_y(3), column_x("DW") + CAP + ENC, row_y(4))

    # Dummy top plates: a met4 tie from each pad to two via3 in the met3 south of it, or in the
    # north ring to two via3 in the column gap on its outer side
    for name in GRID:
        xc = column_x(name) + CAP / 2
        for row in range(-1, ROWS + 1):
            y = row_y(row)
            if name in COLUMNS and 0 <= row < ROWS:
                continue
            if row == ROWS and name in COLUMNS:
                x_gap = inward(name, -GAP_X / 2)
                d.via_pair(VIA3, x_gap, y + CAP / 2, along_x=False)
                d.both(MET4, xc, y + CAP / 2 - TIE_W / 2, x_gap + OUTER[name] * 0.165, y + CAP / 2 + TIE_W / 2)
            else:
                d.via_pair(VIA3, xc, y - GAP_Y / 2)
                d.both(MET4, xc - TIE_W / 2, y - GAP_Y / 2 - 0.165, xc + TIE_W / 2, y + CAP / 2)

    # Combiner south of the shield: a met3 line per bit joins its tracks through two via2 each,
    # and the bit's first track goes on to its pin
    line_top = y_shield - 1.0
    y_pins = line_top - 1.2 * len(BITS) - 1.0
    for k, bit in enumerate(BITS):
        xs = sorted(tracks[bit])
        top = line_top - 1.2 * k
        d.both(MET3, xs[0] - 0.3, top - 0.8, xs[-1] + 0.3, top)
        for x in xs:
            d.both(MET2, x - 0.14, top - 0.8, x + 0.14, top)
            d.via_pair(VIA2, x, top - 0.4, along_x=False)
        for x in xs[1:]:
            d.both(MET2, x - TRACK_W / 2, top - 0.8, x + TRACK_W / 2, y_bottom)
        d.both(MET2, xs[0] - TRACK_W / 2, y_pins, xs[0] + TRACK_W / 2, y_bottom)
        d.label(MET2, f"botp{bit}", xs[0] - TRACK_W / 2, y_pins, xs[0] + TRACK_W / 2, y_pins + 0.8)
        d.label(MET2, f"botn{bit}", WIDTH - xs[0] - TRACK_W / 2, y_pins, WIDTH - xs[0] + TRACK_W / 2, y_pins + 0.8)

    # Bridge over the L spine: its capm on lsb_p, fed by the spine; its plate on top_p, taken up by
    # a row of via3 north of the capm into the header that joins the M spines
    xb = spine_x["L0"] - CAP / 2
    d.unit(xb, y_bridge, vias=SMALL_VIAS, enc=BRIDGE_ENC)
    d.both(MET4, xb + (CAP - BRIDGE_PAD) / 2, y_bridge + (CAP - BRIDGE_PAD) / 2, xb + (CAP + BRIDGE_PAD) / 2, y_bridge + (CAP + BRIDGE_PAD) / 2)
    d.both(MET3, xb - BRIDGE_ENC, y_plate, xb + CAP + BRIDGE_ENC, y_plate + 1.66)
    for k in range(8):
        d.both(VIA3, xb + 0.4 * k, y_plate + 1.3, xb + 0.4 * k + VIA, y_plate + 1.5)
    d.both(MET4, spine_x["M0"] - SPINE_W / 2, y_header[0], spine_x["M2"] + SPINE_W / 2, y_header[1])
    x_pin = spine_x["L0"]
    d.both(MET4, x_pin - 0.3, y_header[1], x_pin + 0.3, y_header[1] + 1.0)
    d.label(MET4, "top_p", x_pin - 0.3, y_header[1] + 0.2, x_pin + 0.3, y_header[1] + 1.0)
    d.label(MET4, "top_n", WIDTH - x_pin - 0.3, y_header[1] + 0.2, WIDTH - x_pin + 0.3, y_header[1] + 1.0)

    # Name the bridge nodes on the L1 spines
    xl = column_x("L1") + CAP / 2
    y_name = row_y(3) + CAP
    d.label(MET4, "lsb_p", xl - SPINE_W / 2, y_name, xl + SPINE_W / 2, y_name + GAP_Y, pin=False)
    d.label(MET4, "lsb_n", WIDTH - xl - SPINE_W / 2, y_name, WIDTH - xl + SPINE_W / 2, y_name + GAP_Y, pin=False)
    return d


if __name__ == "__main__":
    drawing = draw()
    drawing.layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/binas_cdac.gds")
