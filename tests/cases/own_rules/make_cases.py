#!/usr/bin/env python3
"""Write cases.gds, the known-answer cases of rules/latchup_wide_metal.drc, into a folder.

    python3 tests/cases/own_rules/make_cases.py build/own_rules/cases

The cell all_cases places the cases 200 um apart, far beyond the reach of any rule, so that
one run judges them all. The cells counted and mim_only are run on their own.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

PITCH = 200.0
COLUMNS = 8


class Case:

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def polygon(self, layer, points):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def ring(self, layer, left, bottom, right, top, width):
        ring = db.DPolygon(db.DBox(left, bottom, right, top))
        ring.insert_hole(db.DBox(left + width, bottom + width, right - width, top - width))
        self.cell.shapes(self.layout.layer(*layer)).insert(ring)

    def pair(self, layer, width, space, run, other_width=0.2, length=None, y=0.0):
        """A line of `width` along x and a second line beside it, above, over `run`."""
        length = length or run
        self.box(layer, 0, y, length, y + width)
        self.box(layer, 0, y + width + space, run, y + width + space + other_width)

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)


def spacing_cases(layout):
    # Metal1 beside a line wider than 0.3 um
    Case(layout, "m1_at_limit").pair(METAL1, 0.5, 0.22, 3)
    Case(layout, "m1_short").pair(METAL1, 0.5, 0.21, 3)
    Case(layout, "m1_width_exact").pair(METAL1, 0.3, 0.2, 3)
    Case(layout, "m1_width_over").pair(METAL1, 0.305, 0.2, 3)
    Case(layout, "m1_run_exact").pair(METAL1, 0.5, 0.2, 1.0, length=3)
    Case(layout, "m1_run_over").pair(METAL1, 0.5, 0.2, 1.005, length=3)
    Case(layout, "m1_narrow_pair").pair(METAL1, 0.2, 0.18, 5)
    Case(layout, "m1_wide_pair").pair(METAL1, 0.5, 0.21, 3, other_width=0.5)

    case = Case(layout, "m1_over_metal2")
    case.box(METAL1, 0, 0, 3, 0.5)
    case.box(METAL2, 0, 0.6, 3, 0.8)

    # A wide head of 0.9 um on a narrow line, with one straight side along a neighbour:
    # only 0.9 um of that side is wide, so the run is too short.
    case = Case(layout, "m1_wide_head")
    case.polygon(METAL1, [(0, 0), (5, 0), (5, 0.2), (0.9, 0.2), (0.9, 0.5), (0, 0.5)])
    case.box(METAL1, 0, -0.4, 5, -0.2)

    # Notches within one polygon: narrow fingers on a wide base, and wide fingers
    case = Case(layout, "m1_notch_narrow")
    case.polygon(METAL1, [(0, 0), (2, 0), (2, 2), (1.2, 2), (1.2, 5), (1.0, 5), (1.0, 2), (0.8, 2),
                          (0.8, 5), (0.6, 5), (0.6, 2), (0, 2)])
    case = Case(layout, "m1_notch_wide")
    case.polygon(METAL1, [(0, 0), (1.2, 0), (1.2, 4), (0.7, 4), (0.7, 1), (0.5, 1), (0.5, 4), (0, 4)])

    # Metal1 beside a line wider than 10 um
    Case(layout, "m1_wide10_at_limit").pair(METAL1, 12, 0.6, 15)
    Case(layout, "m1_wide10_short").pair(METAL1, 12, 0.59, 15)
    Case(layout, "m1_wide10_width_exact").pair(METAL1, 10, 0.3, 15)
    Case(layout, "m1_wide10_width_over").pair(METAL1, 10.01, 0.3, 15)
    Case(layout, "m1_wide10_run_exact").pair(METAL1, 12, 0.3, 10, length=15)
    Case(layout, "m1_wide10_run_over").pair(METAL1, 12, 0.3, 10.01, length=15)

    # Metal2 to Metal5 beside a line wider than 0.39 um, one line pair on each layer
    at_limit = Case(layout, "mx_at_limit")
    short = Case(layout, "mx_short")
    for index, layer in enumerate([METAL2, METAL3, METAL4, METAL5]):
        at_limit.pair(layer, 0.5, 0.24, 3, y=10 * index)
        short.pair(layer, 0.5, 0.23, 3, y=10 * index)
    Case(layout, "mx_width_exact").pair(METAL2, 0.39, 0.21, 3)
    Case(layout, "mx_width_over").pair(METAL3, 0.395, 0.21, 3)
    Case(layout, "mx_run_exact").pair(METAL4, 0.5, 0.21, 1.0, length=3)
    Case(layout, "mx_run_over").pair(METAL5, 0.5, 0.21, 1.005, length=3)
    Case(layout, "mx_narrow_pair").pair(METAL3, 0.2, 0.21, 5)

    # Metal2 to Metal5 beside a line wider than 10 um
    Case(layout, "mx_wide10_at_limit").pair(METAL2, 12, 0.6, 15)
    Case(layout, "mx_wide10_short").pair(METAL3, 12, 0.59, 15)
    Case(layout, "mx_wide10_width_exact").pair(METAL4, 10, 0.3, 15)
    Case(layout, "mx_wide10_run_exact").pair(METAL5, 12, 0.3, 10, length=15)
    Case(layout, "mx_wide10_run_over").pair(METAL5, 12, 0.3, 10.01, length=15)

    # TopMetal2 beside a line wider than 5 um
    Case(layout, "tm2_at_limit").pair(TOPMETAL2, 6, 5.0, 60, other_width=2)
    Case(layout, "tm2_short").pair(TOPMETAL2, 6, 4.99, 60, other_width=2)
    Case(layout, "tm2_width_exact").pair(TOPMETAL2, 5, 3, 60, other_width=2)
    Case(layout, "tm2_width_over").pair(TOPMETAL2, 5.01, 3, 60, other_width=2)
    Case(layout, "tm2_run_exact").pair(TOPMETAL2, 6, 3, 50, other_width=2, length=60)
    Case(layout, "tm2_run_over").pair(TOPMETAL2, 6, 3, 50.01, other_width=2, length=60)


def latchup_cases(layout):
    # A tie from (0, 0) to (1, 1), and N+ reaching 20 and 20.5 um from it along x, and
    # 19.9 and 20.1 um along the diagonal
    case = Case(layout, "lu_at_limit")
    case.tie(0, 0)
    case.n_plus(16, 0, 21, 1)
    case = Case(layout, "lu_far")
    case.tie(0, 0)
    case.n_plus(16, 0, 21.5, 1)
    case = Case(layout, "lu_diagonal_near")
    case.tie(0, 0)
    case.n_plus(14.57, 14.57, 15.07, 15.07)
    case = Case(layout, "lu_diagonal_far")
    case.tie(0, 0)
    case.n_plus(14.71, 14.71, 15.21, 15.21)

    # One strip with both ends out of reach
    case = Case(layout, "lu_strip")
    case.tie(0, 0)
    case.n_plus(-30, 3, 31, 4)

    # N+ in a well, far from any tie
    case = Case(layout, "lu_in_nwell")
    case.tie(0, 0)
    case.n_plus(40, 0, 41, 1)
    case.box(NWELL, 39, -1, 42, 2)
    case = Case(layout, "lu_in_pwell_block")
    case.tie(0, 0)
    case.n_plus(40, 0, 41, 1)
    case.box(PWELL_BLOCK, 39, -1, 42, 2)

    # P+ that is no substrate tie
    case = Case(layout, "lu_tie_without_contact")
    case.box(ACTIV, 0, 0, 1, 1)
    case.box(PSD, -0.2, -0.2, 1.2, 1.2)
    case.n_plus(5, 0, 6, 1)
    case = Case(layout, "lu_tie_in_nwell")
    case.tie(0, 0)
    case.box(NWELL, -1, -1, 2, 2)
    case.n_plus(5, 0, 6, 1)

    # An isolated PWell (nBuLay under a ring of NWell), held only by a tie inside it
    for name, outer_tie, inner_tie, inner_n_plus in [("lu_isolated_untied", True, False, True),
                                                     ("lu_isolated_tied", True, True, True),
                                                     ("lu_beside_isolated", False, True, False)]:
        case = Case(layout, name)
        case.box(NBULAY, 0, 0, 20, 20)
        case.ring(NWELL, 0, 0, 20, 20, 1)
        if outer_tie:
            case.tie(22, 8)
        if inner_tie:
            case.tie(12, 8)
        if inner_n_plus:
            case.n_plus(8, 8, 9, 9)
            case.box(NSD, 7.8, 7.8, 9.2, 9.2)
        else:
            case.n_plus(24, 8, 25, 9)


def counted_case(layout):
    """Three N+ areas outside a well, two inside, and known wide shapes on every layer group."""
    case = Case(layout, "counted")
    case.tie(0, 0)
    for index in range(3):
        case.n_plus(3 + 3 * index, 0, 4 + 3 * index, 1)
    case.box(NWELL, 2, 5, 12, 9)
    for index in range(2):
        case.n_plus(4 + 3 * index, 6, 5 + 3 * index, 7)
    case.box(METAL1, 0, 20, 12, 32)
    case.box(METAL1, 0, 40, 5, 40.5)
    case.box(METAL2, 20, 0, 32, 12)
    case.box(METAL3, 20, 20, 25, 20.5)
    case.box(METAL4, 40, 0, 52, 12)
    case.box(METAL5, 40, 20, 45, 20.5)
    case.box(TOPMETAL2, 60, 0, 66, 60)


def mim_only_case(layout):
    """Bottom plates on Metal5 and nothing in the front end, as in the capacitor array."""
    case = Case(layout, "mim_only")
    for row in range(2):
        for column in range(2):
            case.box(METAL5, 4 * column, 4 * row, 4 * column + 3, 4 * row + 3)


def write(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    spacing_cases(layout)
    latchup_cases(layout)
    singles = {"counted", "mim_only"}
    counted_case(layout)
    mim_only_case(layout)

    top = layout.create_cell("all_cases")
    placed = [cell for cell in layout.each_cell() if cell.name not in singles and cell is not top]
    for index, cell in enumerate(sorted(placed, key=lambda cell: cell.name)):
        row, column = divmod(index, COLUMNS)
        shift = db.DTrans(db.DVector(column * PITCH, row * PITCH))
        top.insert(db.DCellInstArray(cell.cell_index(), shift))

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "cases.gds"))


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    write(Path(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
