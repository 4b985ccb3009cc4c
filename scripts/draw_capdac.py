# Draws sar_capdac, both binary-weighted MIM arrays as one common-centroid unit array.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#       -rd out=build/layout/sar_capdac.gds [-rd png=doc/sar_capdac.png] -r scripts/draw_capdac.py

import os
import struct
import zlib
from collections import Counter

import pya

OUT = globals().get("out", "build/layout/sar_capdac.gds")
PNG = globals().get("png", "")

LAYERS = {
    "Activ": 1, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29, "Metal3": 30,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}
LABEL = 25

# unit cap_cmim as the PCell draws it
MIM = 2.0
PLATE = 1.6
PAD = 0.63

# unit grid
CORE = 16
PITCH_Y = 4.8
GAP = 1.6

# top plates
STRIP = 1.0
BUS = 1.0
FINGER = 0.82

# bit lines
LINE = 0.2
SPACE = 1.0
STUB = 0.24
TAP = 0.4
PAD4 = 0.2
VIA = 0.19
CLEAR = 0.8
MARGIN = 0.2

# Columns of the same side stand WIDE apart, so that no strip couples to the plates of the
# next column of its side in the extraction, whose halo is 8 um. Every strip then sees the
# other side's plates on one flank and nothing it would count as weight on the other, which
# keeps the weight of a unit the same in every column and the two top-plate parasitics equal.
WIDE = 7.6

# VSS ring and the bit-line joins beyond it
RING_GAP = 1.5
RING = 3.0
JOIN_GAP = 1.0
TRACK = 0.3
TRACK_PITCH = 1.5
PORT_LENGTH = 1.5
PAIR = 2.4

UNITS = {"6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "D": 1}
P_COLUMNS = {0, 3, 4, 7, 8, 11, 12, 15}
FULL = {3: "6", 4: "6", 11: "6", 12: "6", 0: "5", 15: "5",
        1: "6", 2: "6", 13: "6", 14: "6", 5: "5", 10: "5"}

# Central column of each side, bottom to top. Its mirror column is the reverse with B0
# swapped for BD. N's order is P's upside down, so that across the gaps between columns
# 6 and 7 and between 8 and 9 no plate faces a plate of the same bit, whose line moves
# the other way.
MIXED_P = ["3"] * 4 + ["2"] * 2 + ["1", "0"] + ["4"] * 8
MIXED_N = list(reversed(MIXED_P))

# Bit of each port slot, west to east. Slot i lies under columns 2i and 2i + 1, where no
# line comes down, and holds that bit's two ports, so that the bit's switch cell can sit
# right below them. The small bits take the middle slots, next to the central lines.
SLOTS = ["5", "3", "1", "0", "D", "2", "4", "6"]


def mirror(bits):
    return ["D" if bit == "0" else bit for bit in reversed(bits)]


def column_bits(column):
    if column in FULL:
        return [FULL[column]] * CORE
    return {7: MIXED_P, 8: mirror(MIXED_P), 6: MIXED_N, 9: mirror(MIXED_N)}[column]


def side(column):
    return "P" if column in P_COLUMNS else "N"


def toward(column):
    """Even columns send their lines into the channel on their west, odd ones east."""
    return -1 if column % 2 == 0 else 1


def check_plan():
    for name in "PN":
        counts = Counter(bit for column in range(CORE) if side(column) == name for bit in column_bits(column))
        if counts != UNITS:
            raise RuntimeError(f"side {name} holds {dict(counts)}, not {UNITS}")
    for column in range(CORE // 2):
        if column_bits(CORE - 1 - column) != mirror(column_bits(column)):
            raise RuntimeError(f"columns {column} and {CORE - 1 - column} are not point-symmetric")


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("sar_capdac")
        self.unit = self.layout.create_cell("cmim", "SG13_dev", {"w": "2u", "l": "2u"})
        if self.unit is None:
            raise RuntimeError("the kit's cmim PCell is not found; set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: self.layout.layer(number, 0) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.top.shapes(self.layers[layer]).insert(pya.DBox(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, layer, x, y, half):
        x, y = grid(x), grid(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y, align=pya.HAlign.HAlignLeft):
        text = pya.DText(text, grid(x), grid(y))
        text.halign = align
        self.top.shapes(self.layout.layer(LAYERS[layer], LABEL)).insert(text)

    def place(self, x, y):
        shift = pya.DCplxTrans(1, 0, False, grid(x - MIM / 2), grid(y - MIM / 2))
        self.top.insert(pya.DCellInstArray(self.unit.cell_index(), shift))

    def row(self, layer, half, pitch, start, end):
        (x1, y1), (x2, y2) = start, end
        count = int(max(abs(x2 - x1), abs(y2 - y1)) / pitch) + 1
        for index in range(count):
            share = index / (count - 1) if count > 1 else 0.5
            self.square(layer, x1 + share * (x2 - x1), y1 + share * (y2 - y1), half)


def line_order(column):
    """Bits of a column in the order of their lines, nearest the column first.

    A line runs from its bit's topmost unit down to the south edge, so the bit that reaches
    highest gets the line farthest out and no stub crosses another bit's line.
    """
    bits = column_bits(column)

    def depth(bit):
        return max(row for row, one in enumerate(bits) if one == bit)

    return sorted(dict.fromkeys(bits), key=depth)


def lines_in(channel):
    """Lines in the gap between columns channel and channel + 1, as (place, columns, bit).

    Place counts from the west for lines of the west column, from the east for those of
    the east column, and is None for one line that serves both.
    """
    west = line_order(channel) if 0 <= channel and toward(channel) == 1 else []
    east = line_order(channel + 1) if channel + 1 < CORE and toward(channel + 1) == -1 else []
    if west and west == east and len(west) == 1:
        return [(None, (channel, channel + 1), west[0])]
    return ([(index, (channel,), bit) for index, bit in enumerate(west)]
            + [(-1 - index, (channel + 1,), bit) for index, bit in enumerate(east)])


def build(drawing):
    # channel widths, then column and row centres with the core centred on the origin
    widths = {}
    for channel in range(-1, CORE):
        count = len(lines_in(channel))
        width = count * LINE + (count - 1) * SPACE + 2 * (CLEAR + MARGIN) if count else 0
        same = 0 <= channel < CORE - 1 and side(channel) == side(channel + 1)
        widths[channel] = max(GAP, width, WIDE if same else 0)
    xs = {-1: 0.0}
    for column in range(CORE + 1):
        xs[column] = xs[column - 1] + 2 * PLATE + widths[column - 1]
    middle = (xs[0] + xs[CORE - 1]) / 2
    xs = {column: grid(x - middle) for column, x in xs.items()}
    ys = {row: grid((row - (CORE - 1) / 2) * PITCH_Y) for row in range(-1, CORE + 1)}
    inner = (xs[-1] - PLATE - RING_GAP, ys[-1] - PLATE - RING_GAP, xs[CORE] + PLATE + RING_GAP, ys[CORE] + PLATE + RING_GAP)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)

    # units, core and dummy ring
    for column in range(-1, CORE + 1):
        for row in range(-1, CORE + 1):
            drawing.place(xs[column], ys[row])

    # line places, packed from the column that they serve
    places, lines, covers = {}, {"P": {}, "N": {}}, {}
    for channel in range(-1, CORE):
        first = xs[channel] + PLATE + CLEAR + MARGIN + LINE / 2
        last = xs[channel + 1] - PLATE - CLEAR - MARGIN - LINE / 2
        for index, columns, bit in lines_in(channel):
            if index is None:
                x = (first + last) / 2
            else:
                x = first + index * (LINE + SPACE) if index >= 0 else last + (index + 1) * (LINE + SPACE)
            rows = [row for column in columns for row, one in enumerate(column_bits(column)) if one == bit]
            lines[side(columns[0])].setdefault(bit, []).append((grid(x), ys[max(rows)] + STUB / 2))
            for column in columns:
                places[(column, bit)] = grid(x)
            covers.setdefault(channel, []).append(grid(x))

    # grounded covers over the lines
    for over in covers.values():
        drawing.box("Metal4", min(over) - LINE / 2 - MARGIN, inner[1], max(over) + LINE / 2 + MARGIN, inner[3])

    # bottom-plate taps and their stubs to the lines
    for column in range(CORE):
        way = toward(column)
        tap = xs[column] + way * (PLATE - TAP)
        for row, bit in enumerate(column_bits(column)):
            y = ys[row]
            drawing.square("Metal4", tap, y, PAD4)
            drawing.square("Via4", tap, y, VIA / 2)
            drawing.square("Via3", tap, y, VIA / 2)
            end = places[(column, bit)] + way * LINE / 2
            drawing.box("Metal3", tap - way * (VIA / 2 + 0.05), y - STUB / 2, end, y + STUB / 2)

    # lines out of the array, both sides down to their port slots
    slots = {}
    for index, bit in enumerate(SLOTS):
        middle = (xs[2 * index] + xs[2 * index + 1]) / 2
        outward = -1 if middle < 0 else 1
        slots[("N", bit)] = grid(middle + outward * PAIR / 2)
        slots[("P", bit)] = grid(middle - outward * PAIR / 2)
    join(drawing, lines, slots, outer[1])

    # top plates: a TopMetal1 strip over every column, each side's tied by a TopMetal2 bus
    # over its outermost row, since the dummy row leaves TopMetal1 no way round
    for column in range(CORE):
        drawing.box("TopMetal1", xs[column] - STRIP, ys[0] - PLATE, xs[column] + STRIP, ys[CORE - 1] + PLATE)
    for name, row in (("P", 0), ("N", CORE - 1)):
        y = ys[row]
        drawing.box("TopMetal2", xs[0] - STRIP, y - BUS, outer[2] + 2.0, y + BUS)
        drawing.label("TopMetal2", "TOP" + name, outer[2] + 1.0, y)
        for column in range(CORE):
            if side(column) == name:
                drawing.square("TopVia2", xs[column], y, 0.45)

    # dummies: both plates out to the ring
    for column in range(-1, CORE + 1):
        for row in range(-1, CORE + 1):
            if 0 <= column < CORE and 0 <= row < CORE:
                continue
            x, y = xs[column], ys[row]
            if column in (-1, CORE):
                way = -1 if column < 0 else 1
                end = inner[0] if way < 0 else inner[2]
                drawing.box("Metal5", x + way * PLATE, y - 0.5, end, y + 0.5)
                drawing.box("TopMetal1", x - way * PAD, y - FINGER, end, y + FINGER)
            else:
                way = -1 if row < 0 else 1
                end = inner[1] if way < 0 else inner[3]
                drawing.box("Metal5", x - 0.5, y + way * PLATE, x + 0.5, end)
                drawing.box("TopMetal1", x - FINGER, y - way * PAD, x + FINGER, end)

    ring(drawing, inner, outer)


def join(drawing, lines, slots, edge):
    """Takes every line down to a Metal4 track beyond the ring, one track per bit and side,
    and runs the port down from that track at its slot.

    P's tracks lie nearest the ring and N's below them, so that the two tracks of a bit,
    whose lines move in opposite directions, never run side by side. Tracks of a side
    that do not overlap share a level.
    """
    levels = []
    for name in "PN":
        tracks = []
        for bit, places in lines[name].items():
            port = slots[(name, bit)]
            xs = [x for x, _ in places] + [port]
            tracks.append((min(xs), max(xs), name, bit, places, port))
        block = []
        for track in sorted(tracks, key=lambda track: track[:2]):
            free = next((level for level in block if level[-1][1] + CLEAR < track[0]), None)
            if free is None:
                block.append([track])
            else:
                free.append(track)
        levels += block
    split = len(levels) - len(block)
    shared = {track[3] for track in levels[split - 1]} & {track[3] for track in levels[split]}
    if shared:
        raise RuntimeError(f"the P and N tracks of bit {', '.join(sorted(shared))} lie side by side")
    end = edge - (JOIN_GAP + len(levels) * TRACK_PITCH + PORT_LENGTH)

    for index, level in enumerate(levels):
        y = edge - (JOIN_GAP + index * TRACK_PITCH + TRACK / 2)
        for left, right, name, bit, places, port in level:
            for x, start in places:
                drawing.box("Metal3", x - LINE / 2, start, x + LINE / 2, y - VIA / 2 - 0.05)
                drawing.square("Via3", x, y, VIA / 2)
            drawing.box("Metal4", left - LINE / 2 - 0.1, y - TRACK / 2, right + LINE / 2 + 0.1, y + TRACK / 2)
            drawing.square("Via3", port, y, VIA / 2)
            drawing.box("Metal3", port - LINE / 2, y + VIA / 2 + 0.05, port + LINE / 2, end)
            # the two labels of a pair read away from each other, to stay legible in the picture
            partner = slots[("N" if name == "P" else "P", bit)]
            align = pya.HAlign.HAlignRight if port < partner else pya.HAlign.HAlignLeft
            drawing.label("Metal3", "B" + name + bit, port, end + 0.2, align)


def ring(drawing, inner, outer):
    """VSS ring: the substrate tie and Metal1, Metal4, Metal5 and TopMetal1 all round,
    Metal2 and Metal3 on the west and east sides only, where no bit line crosses."""
    left, bottom, right, top = outer
    sides = {
        "west": (left, bottom, inner[0], top), "east": (inner[2], bottom, right, top),
        "south": (inner[0], bottom, inner[2], inner[1]), "north": (inner[0], inner[3], inner[2], top),
    }
    for name, (x1, y1, x2, y2) in sides.items():
        for layer in ("Metal1", "Metal4", "Metal5", "TopMetal1"):
            drawing.box(layer, x1, y1, x2, y2)
        if name in ("west", "east"):
            drawing.box("Metal2", x1, y1, x2, y2)
            drawing.box("Metal3", x1, y1, x2, y2)

    # p+ substrate tie along the middle of the band
    middle = RING / 2
    tie = (left + middle, bottom + middle, right - middle, top - middle)
    for half, layer in ((0.25, "Activ"), (0.35, "pSD")):
        drawing.box(layer, tie[0] - half, tie[1] - half, tie[2] + half, tie[1] + half)
        drawing.box(layer, tie[0] - half, tie[3] - half, tie[2] + half, tie[3] + half)
        drawing.box(layer, tie[0] - half, tie[1] - half, tie[0] + half, tie[3] + half)
        drawing.box(layer, tie[2] - half, tie[1] - half, tie[2] + half, tie[3] + half)
    drawing.row("Cont", 0.08, 0.4, (tie[0] + 0.5, tie[1]), (tie[2] - 0.5, tie[1]))
    drawing.row("Cont", 0.08, 0.4, (tie[0] + 0.5, tie[3]), (tie[2] - 0.5, tie[3]))
    drawing.row("Cont", 0.08, 0.4, (tie[0], tie[1] + 0.5), (tie[0], tie[3] - 0.5))
    drawing.row("Cont", 0.08, 0.4, (tie[2], tie[1] + 0.5), (tie[2], tie[3] - 0.5))

    # via rows, clear of the tie
    for x in (left + 0.6, right - 0.6):
        for layer in ("Via1", "Via2", "Via3"):
            drawing.row(layer, VIA / 2, 0.5, (x, bottom + 1.0), (x, top - 1.0))
    for x in (inner[0] - 0.6, inner[2] + 0.6):
        drawing.row("Via4", VIA / 2, 0.5, (x, bottom + 1.0), (x, top - 1.0))
    for y in (inner[1] - 0.6, inner[3] + 0.6):
        drawing.row("Via4", VIA / 2, 0.5, (inner[0] + 1.0, y), (inner[2] - 1.0, y))
    for x in (inner[0] - 1.0, inner[2] + 1.0):
        drawing.row("TopVia1", 0.21, 1.0, (x, bottom + 1.5), (x, top - 1.5))
    for y in (inner[1] - 1.0, inner[3] + 1.0):
        drawing.row("TopVia1", 0.21, 1.0, (inner[0] + 1.5, y), (inner[2] - 1.5, y))

    drawing.label("Metal1", "VSS", left + middle, (bottom + top) / 2)


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(6, 6)
    view.zoom_box(box)
    view.save_image(png, 800, round(800 * box.height() / box.width()))

    # say where the picture comes from, in a tEXt chunk after the header
    with open(png, "rb") as file:
        data = file.read()
    text = b"Comment\0Generated by scripts/draw_capdac.py from build/layout/sar_capdac.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(png, "wb") as file:
        file.write(data[:33] + chunk + data[33:])


check_plan()
drawing = Drawing()
build(drawing)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.layout.write(OUT)
if PNG:
    picture(OUT, PNG)
