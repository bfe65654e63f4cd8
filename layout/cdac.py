"""Draw binas_cdac, both 9-bit split CDAC arrays of cap_mim_m3_1 units, with klayout.db.

Usage: $PYTHON_EXE layout/cdac.py OUT.gds

Floorplan, x from west to east (P half; the N half is its mirror image about the centre line):

    DW | W0 | M0 M1 | C01 | L0 L1 | C12 | M2 M3 | centre channel | M3 M2 | C12 | L1 L0 | C01 | M1 M0 | W0 | DE

M columns hold the MSB side (top plate top_p), L columns the LSB side (top plate lsb_p). Columns of a
pair sit 1.54 um apart; the channels between pairs carry the met3 bottom-plate tracks south. Each
column connects to one side only, and its runs of one bit take tracks from the column outwards, so
that no track crosses another. A ring of dummy units (DW, DE and the rows RS and RN) surrounds both
halves. Top plates connect on met4: a strap over each column, bars across each pair, and a header
north of the core that no track reaches. Below the array, met2 lines join the tracks of each bit,
and one met3 track per bit goes on to the south edge, where its pin is.

The unit follows Magic's sky130::sky130_fd_pr__cap_mim_m3_1_draw for w = l = 3: capm 3 x 3 um, met3
enclosing it by 0.2 um, a 6 x 6 array of 0.2 um via3 at 0.4 um pitch under a 2.61 um met4 pad, and
for the dummies, whose plates tie together on met4, a row of via3 in a 1.66 um met3 extension beside
the capm with met4 over it. The bridge of each side sits north of its L pair, behind a vss met3
shield, with its capm on lsb_p and its plate reaching the top_p header through a narrow met3 neck
and a via3 row; the neck's length and width and the plate's enclosure trim the bridge.
"""
import sys

import klayout.db as db

# Layers (GDS layer, datatype)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3, CAPM = (70, 20), (70, 44), (89, 44)
MET4 = (71, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}
PIN = {MET3: (70, 16), MET4: (71, 16)}

# Unit and spacing rules, in um
CAP = 3.0          # capm side
ENC = 0.2          # met3 plate around capm (Magic's generator)
PAD = 0.195        # met4 pad inset from the capm edge
VIA = 0.2          # via2 and via3 side
ROW_GAP = 1.54     # capm to capm between rows and within a column pair: 1.34 um capm to foreign met3 (Magic capm.11)
MIM_TO_M3 = 1.35   # capm to any met3 that is not its own plate
TRACK_W = 0.4      # bottom-plate track width (takes a via2 with 0.1 um enclosure)
TRACK_PITCH = 0.7
STRAP_W = 0.5      # met4 strap and bar width between pads
BRIDGE_NECK = 0.6  # width of the bridge plate's met3 neck to its via row (trims the bridge to its target)
STUB = (1.0, 2.0)  # y of a plate's stub to its track, from the capm's south edge (narrow, so that it is no wide met3)
SHIELD = 1.35      # capm of the top core row to the vss shield under the bridge
BRIDGE_UP = 3.1    # top core row's capm to the bridge's capm (the shield lies between)
BRIDGE_ENC = 0.14  # the bridge plate's enclosure of its capm (trims the bridge to its target)
NECK = 4.0        # the bridge plate's met3 neck: its via row lies NECK - 0.36 um north of the capm
STUB_S = 0.97      # met4 stub south of a column's first pad, so that it sees the strap that the others see
ROWS = 8

# Bits of one half, south to north, per column. Each half is common-centroid about its centre
# (between L0 and L1, between rows 3 and 4): M0 <-> M3 and M1 <-> M2 and L0 <-> L1 map
# (column, row) to (mirror column, 7 - row), but for bit 4 and bit 0, whose partners are the
# dummies "D" (a dummy reaches vss only from row 0). The bridge sits north of the L pair.
COLUMNS = {
    "M0": [8, 8, 8, 8, 8, 8, 8, 8],
    "M1": [7, 7, 7, 7, 6, 6, 5, 4],
    "L0": ["D", 1, 2, 2, 3, 3, 3, 3],
    "L1": [3, 3, 3, 3, 2, 2, 1, 0],
    "M2": ["D", 5, 6, 6, 7, 7, 7, 7],
    "M3": [8, 8, 8, 8, 8, 8, 8, 8],
}
# Which channel each column's bottom plates reach: -1 west, +1 east (P half).
SIDE = {"M0": -1, "M1": +1, "L0": -1, "L1": +1, "M2": -1, "M3": +1}
ORDER = ["M0", "M1", "L0", "L1", "M2", "M3"]
PAIRS = [("M0", "M1"), ("L0", "L1"), ("M2", "M3")]


def runs(column):
    """Contiguous runs of one bit in a column, south first: [(bit, first row, last row)]."""
    found = []
    for row, bit in enumerate(COLUMNS[column]):
        if bit == "D":
            continue
        if found and found[-1][0] == bit and found[-1][2] == row - 1:
            found[-1] = (bit, found[-1][1], row)
        else:
            found.append((bit, row, row))
    return found


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("binas_cdac")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x1, y1, x2, y2, pin=True):
        """A net label on a metal, with a pin box over the same area for a port."""
        if pin:
            self.box(PIN[layer], x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def unit(self, x, y, enc=ENC):
        """One MIM unit, capm lower-left at (x, y): capm, plate, the 6 x 6 via3 array and the met4 pad."""
        self.box(CAPM, x, y, x + CAP, y + CAP)
        self.box(MET3, x - enc, y - enc, x + CAP + enc, y + CAP + enc)
        for i in range(6):
            for j in range(6):
                self.box(VIA3, x + 0.4 + 0.4 * i, y + 0.4 + 0.4 * j, x + 0.6 + 0.4 * i, y + 0.6 + 0.4 * j)
        self.box(MET4, x + PAD, y + PAD, x + CAP - PAD, y + CAP - PAD)

    def plate_tie(self, x, y, side, link=True):
        """Bring a unit's plate up to met4: met3 runs 1.66 um past the capm on one side, with a row of
        via3 1.3 um out and met4 over it (Magic's bottom-plate contact). With link, met4 joins it to the
        unit's pad, which ties a dummy's plates together."""
        along = [0.0 + 0.4 * k for k in range(8)]  # 8 vias over the 3 um side
        if side in ("W", "E"):
            edge = x if side == "W" else x + CAP
            out = -1 if side == "W" else 1
            self.box(MET3, edge, y - ENC, edge + out * 1.66, y + CAP + ENC)
            for a in along:
                self.box(VIA3, edge + out * 1.3, y + a, edge + out * 1.5, y + a + VIA)
            self.box(MET4, edge + out * 1.16, y - 0.14, edge + out * 1.64, y + CAP + 0.14)
            if link:
                self.box(MET4, edge - out * PAD, y + 0.7, edge + out * 1.64, y + CAP - 0.7)
        else:
            edge = y if side == "S" else y + CAP
            out = -1 if side == "S" else 1
            self.box(MET3, x - ENC, edge, x + CAP + ENC, edge + out * 1.66)
            for a in along:
                self.box(VIA3, x + a, edge + out * 1.3, x + a + VIA, edge + out * 1.5)
            self.box(MET4, x - 0.14, edge + out * 1.16, x + CAP + 0.14, edge + out * 1.64)
            if link:
                self.box(MET4, x + 0.7, edge - out * PAD, x + CAP - 0.7, edge + out * 1.64)


def channel_width(tracks):
    return 2 * MIM_TO_M3 + TRACK_PITCH * tracks - (TRACK_PITCH - TRACK_W)


def draw():
    d = Drawing()

    # Columns of the P half, x of each capm's west edge, and the channels between them
    west_tracks = {name: runs(name) if SIDE[name] < 0 else [] for name in ORDER}
    east_tracks = {name: runs(name) if SIDE[name] > 0 else [] for name in ORDER}
    gaps = []  # (after column or None for the west dummy, before column or None for the centre, tracks)
    x = 0.0
    xcol = {}
    # West dummy column first, then the W0 channel
    x_dw = x
    x += CAP
    before = None
    for name in ORDER:
        paired = any(before == a and name == b for a, b in PAIRS)
        if paired:
            x += ROW_GAP
        else:
            count = len(east_tracks[before] if before else []) + len(west_tracks[name])
            gaps.append((before, name, x))
            x += channel_width(count)
        xcol[name] = x
        x += CAP
        before = name
    # The centre channel holds the P and N tracks of the columns next to it
    count = 2 * len(east_tracks[ORDER[-1]]) + 1  # and a vss track between the two sides
    gaps.append((ORDER[-1], None, x))
    centre = x + channel_width(count) / 2
    width = 2 * centre

    def mirror_x(x1, x2):
        return width - x2, width - x1

    # Rows: south dummy row, core rows 0..7, north dummy row
    y_core = 0.0
    yrow = [y_core + r * (CAP + ROW_GAP) for r in range(ROWS)]
    y_south = y_core - ROW_GAP - CAP
    y_top = yrow[-1] + CAP
    y_bridge = y_top + BRIDGE_UP  # the bridge's capm, south edge
    header = (y_bridge + CAP + NECK - 0.56, y_bridge + CAP + NECK + 0.24)
    y_north = y_bridge + CAP + NECK + MIM_TO_M3

    # Every shape of the P half is drawn through these, and mirrored for the N half
    def both(layer, x1, y1, x2, y2):
        d.box(layer, x1, y1, x2, y2)
        d.box(layer, *(lambda a, b: (a, y1, b, y2))(*mirror_x(x1, x2)))

    def both_unit(xu, yu, enc=ENC):
        d.unit(xu, yu, enc)
        d.unit(width - xu - CAP, yu, enc)

    def both_tie(xu, yu, side, link=True):
        d.plate_tie(xu, yu, side, link)
        d.plate_tie(width - xu - CAP, yu, {"W": "E", "E": "W"}.get(side, side), link)

    # Units of the core
    for name in ORDER:
        for row, bit in enumerate(COLUMNS[name]):
            both_unit(xcol[name], yrow[row])

    # Track x positions in each channel (P half): west side from the west edge, innermost first
    track_x = {}  # (column, run index) -> x of the track's west edge
    for left, right, x0 in gaps:
        if right is None:  # the centre channel: the P side's tracks from its west edge
            for i, _ in enumerate(east_tracks[left]):
                track_x[(left, i)] = x0 + MIM_TO_M3 + TRACK_PITCH * i
            continue
        n = len(east_tracks[left] if left else []) + len(west_tracks[right])
        for i, _ in enumerate(east_tracks[left] if left else []):
            track_x[(left, i)] = x0 + MIM_TO_M3 + TRACK_PITCH * i
        for i, _ in enumerate(west_tracks[right]):
            track_x[(right, i)] = x0 + MIM_TO_M3 + TRACK_PITCH * (n - 1 - i)

    # South end of the array: dummy row, its met4 strap, then the combiner lines
    tie_out = y_south - 1.66
    line_top = tie_out - 1.0
    bits = [8, 7, 6, 5, 4, 3, 2, 1, 0]
    line_y = {bit: line_top - 0.8 * k for k, bit in enumerate(bits)}  # top edge of each met2 line (0.4 wide)
    y_pins = line_y[bits[-1]] - 0.4 - 1.0

    # Tracks and stubs: every unit of a run reaches its track through a stub of its own plate
    tracks_of = {bit: [] for bit in bits}  # x of the west edge of each track
    for name in ORDER:
        side = SIDE[name]
        for i, (bit, first, last) in enumerate(runs(name)):
            xt = track_x[(name, i)]
            tracks_of[bit].append(xt)
            for row in range(first, last + 1):
                if side > 0:
                    both(MET3, xcol[name] + CAP, yrow[row] + STUB[0], xt + TRACK_W, yrow[row] + STUB[1])
                else:
                    both(MET3, xt, yrow[row] + STUB[0], xcol[name], yrow[row] + STUB[1])
            both(MET3, xt, line_y[bit] - 0.4, xt + TRACK_W, yrow[last] + STUB[1])

    # Combiner: a met2 line per bit joins its tracks, with a via2 on each; the first track goes on to the pin
    for bit in bits:
        xs = sorted(tracks_of[bit])
        yl = line_y[bit]
        both(MET2, xs[0], yl - 0.4, xs[-1] + TRACK_W, yl)
        for xt in xs:
            both(VIA2, xt + 0.1, yl - 0.3, xt + 0.3, yl - 0.1)
            both(MET3, xt, yl - 0.4, xt + TRACK_W, yl)
        xp = xs[0]
        both(MET3, xp, y_pins, xp + TRACK_W, yl)
        d.label(MET3, f"botp{bit}", xp, y_pins, xp + TRACK_W, y_pins + 0.8)
        xn1, xn2 = mirror_x(xp, xp + TRACK_W)
        d.label(MET3, f"botn{bit}", xn1, y_pins, xn2, y_pins + 0.8)

    # Top plates: straps along each column between pads of the same net, bars across each pair
    def net(name, row):
        bit = COLUMNS[name][row]
        return "dummy" if bit == "D" else ("lsb" if name.startswith("L") else "top")

    xmid = {name: xcol[name] + CAP / 2 for name in ORDER}
    for name in ORDER:
        for row in range(ROWS - 1):
            if net(name, row) == net(name, row + 1) != "dummy":
                both(MET4, xmid[name] - STRAP_W / 2, yrow[row] + CAP - PAD, xmid[name] + STRAP_W / 2, yrow[row + 1] + PAD)
        first = next(row for row in range(ROWS) if net(name, row) != "dummy")
        both(MET4, xmid[name] - STRAP_W / 2, yrow[first] + PAD - STUB_S, xmid[name] + STRAP_W / 2, yrow[first] + PAD)
    half_bar = (ROW_GAP + 2 * PAD) / 2
    bar = (CAP / 2 - STRAP_W / 2, CAP / 2 + STRAP_W / 2)
    for a, b in PAIRS:
        for row in range(ROWS):
            if net(a, row) == net(b, row) != "dummy":
                both(MET4, xcol[a] + CAP - PAD, bar[0] + yrow[row], xcol[b] + PAD, bar[1] + yrow[row])
            elif net(a, row) != "dummy":  # the other is a dummy: half a bar, as the others see
                both(MET4, xcol[a] + CAP - PAD, bar[0] + yrow[row], xcol[a] + CAP - PAD + half_bar, bar[1] + yrow[row])
            elif net(b, row) != "dummy":
                both(MET4, xcol[b] + PAD - half_bar, bar[0] + yrow[row], xcol[b] + PAD, bar[1] + yrow[row])

    # Header of top_p north of the bridge, over the M and L columns, reached by the M straps
    both(MET4, xcol["M0"] + PAD, header[0], xcol["M3"] + CAP - PAD, header[1])
    for name in ORDER:
        if name.startswith("M"):
            both(MET4, xmid[name] - STRAP_W / 2, y_top - PAD, xmid[name] + STRAP_W / 2, header[0])

    # Bridge, centred over the L pair: its capm is on lsb_p and reaches the row-7 bar of the L pair
    # by a strap; its plate is on top_p and ties up into the header by a via3 row. A vss met3 shield
    # lies between it and the LSB plates of row 7, since any coupling from top_p to a bottom plate
    # adds to that bit; the shield's ends run north through the empty channel tops to the north row.
    xb = (xcol["L0"] + CAP + xcol["L1"]) / 2 - CAP / 2
    both_unit(xb, y_bridge, BRIDGE_ENC)
    neck = (xb + CAP / 2 - BRIDGE_NECK / 2, xb + CAP / 2 + BRIDGE_NECK / 2)
    both(MET3, neck[0], y_bridge + CAP, neck[1], y_bridge + CAP + NECK)
    vias = int((BRIDGE_NECK - 0.2 + 0.2) // 0.4)
    x_via = xb + CAP / 2 - (0.4 * vias - 0.2) / 2
    for k in range(vias):
        both(VIA3, x_via + 0.4 * k, y_bridge + CAP + NECK - 0.36, x_via + 0.4 * k + VIA, y_bridge + CAP + NECK - 0.16)
    both(MET4, xb + CAP / 2 - STRAP_W / 2, yrow[-1] + bar[0], xb + CAP / 2 + STRAP_W / 2, y_bridge + PAD)
    shield = (y_top + SHIELD, y_top + SHIELD + 0.4)
    x_w = xcol["L0"] - MIM_TO_M3 - 0.4
    x_e = xcol["L1"] + CAP + MIM_TO_M3
    both(MET3, x_w, shield[0], x_e + 0.4, shield[1])
    both(MET3, x_w, shield[0], x_w + 0.4, y_north)
    both(MET3, x_e, shield[0], x_e + 0.4, y_north)

    # The top plate leaves north, over the merged met3 of the north dummies, between two of them
    left, right, x0 = next(g for g in gaps if g[0] == "L1")
    xs = x0 + channel_width(len(east_tracks["L1"]) + len(west_tracks["M2"])) / 2
    y_edge = y_north + CAP + 1.66
    both(MET4, xs - 0.3, header[0], xs + 0.3, y_edge)
    d.label(MET4, "top_p", xs - 0.3, y_edge - 0.8, xs + 0.3, y_edge)
    xn1, xn2 = mirror_x(xs - 0.3, xs + 0.3)
    d.label(MET4, "top_n", xn1, y_edge - 0.8, xn2, y_edge)

    # Name the bridge nodes on the LSB-side straps
    xl = xmid["L1"]
    d.label(MET4, "lsb_p", xl - 0.5, yrow[3] + CAP - PAD, xl + 0.5, yrow[4] + PAD, pin=False)
    xn1, xn2 = mirror_x(xl - 0.5, xl + 0.5)
    d.label(MET4, "lsb_n", xn1, yrow[3] + CAP - PAD, xn2, yrow[4] + PAD, pin=False)

    # Dummies of the core (row 0): plate joined to the south dummy below, pad by met4
    for name in ORDER:
        for row, bit in enumerate(COLUMNS[name]):
            if bit == "D":
                assert row == 0, "a core dummy reaches vss through the south row only"
                both(MET3, xcol[name] - ENC, y_south + CAP, xcol[name] + CAP + ENC, yrow[0])
                both(MET4, xmid[name] - STRAP_W / 2, y_south + CAP - PAD, xmid[name] + STRAP_W / 2, yrow[0] + PAD)

    # The vss track on the centre line keeps each top plate from the other side's bit-8 track: it
    # runs from the south row's met4 strap, where via3 tie it, into the north row's met3 strip.
    d.box(MET3, centre - TRACK_W / 2, y_south - 1.64, centre + TRACK_W / 2, y_north)
    d.box(VIA3, centre - 0.1, y_south - 1.5, centre + 0.1, y_south - 1.3)

    # Ring of dummies. South row: a via row each, below, joined by a met4 strap over the tracks.
    ring_x = [x_dw] + [xcol[name] for name in ORDER]
    for xu in ring_x:
        both_unit(xu, y_south)
        both_tie(xu, y_south, "S")
    both(MET4, x_dw - 0.14, y_south - 1.64, centre, y_south - 1.16)
    # North row: plates merged into one met3 strip, a via row each, above
    for xu in ring_x:
        both_unit(xu, y_north)
        both_tie(xu, y_north, "N")
    both(MET3, x_dw - ENC, y_north - ENC, centre, y_north + CAP + ENC)
    # West column: plates merged with both corners into one met3 strip, a via column each, outside
    for row in range(ROWS):
        both_unit(x_dw, yrow[row])
        both_tie(x_dw, yrow[row], "W")
    both(MET3, x_dw - ENC, y_south - ENC, x_dw + CAP + ENC, y_north + CAP + ENC)
    d.label(MET3, "vss", x_dw - ENC, yrow[3], x_dw + CAP + ENC, yrow[4])
    return d


if __name__ == "__main__":
    drawing = draw()
    drawing.layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/binas_cdac.gds")
