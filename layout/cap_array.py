#!/usr/bin/env python3
# ==============================================================================
# cap_array.py: common-centroid MIM array of both paths
# ==============================================================================

import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, VIA4 = (71, 20), (71, 44)
MET5       = (72, 20)
CAPM       = (89, 44)
LABEL      = 5

# ------------------------------------------------------------------------------
# Placement, as in the schematic
# ------------------------------------------------------------------------------

# Letters: s or f, path a or b, side p or n. Row 1 is at the top.
PLACEMENT = [
    ["sap", "fap", "sbn", "fbn"],
    ["sbp", "fbp", "san", "fan"],
    ["fan", "san", "fbp", "sbp"],
    ["fbn", "sbn", "fap", "sap"],
]
BUS = ["spa", "sna", "fpa", "fna", "spb", "snb", "fpb", "fnb"]

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------

UNIT     = 11.03                      # capm side, 0.25 pF
GAP      = 2.00                       # capm.11 (1.34) past the 0.5 via2 tab
PITCH    = UNIT + GAP
PLATE    = 0.15                       # met3 around capm
OUTER    = 0.65                       # ring met3 past the dummies, holds via3
SLOTS    = [2.50, 4.51, 6.52, 8.53]   # bottom-plate track offsets in a column
STRAP    = 1.60                       # met4 extension and channel, met5 riser
TRACK    = 0.40                       # met2 tracks and met1 bus
STEP     = 3.60                       # riser and channel pitch
CLEAR    = 3.00                       # ring capm edge to first riser or channel

CUT      = 0.20                       # via3
CUT_GAP  = 0.20
VIAS     = 6                          # via3 on each top plate, 0.57 ohm at 3.41
CUT_EDGE = 0.15                       # capm past via3 (0.14)
ENCLOSE  = 0.07                       # met4 past via3 (0.065)
DEPTH    = CUT_EDGE + CUT + ENCLOSE   # landing inside the capm edge
LANDING  = VIAS * CUT + (VIAS - 1) * CUT_GAP + 2 * ENCLOSE
DROP     = 0.60                       # capm top edge to the landing
LINE     = 0.30                       # summing-node line in a channel
SHIELD   = 0.35                       # grounded met4 either side, holds via3
SPACE    = 0.30

# Magic still finds 0.05 fF through the shield from the line to the outer unit
# of a pair. The line runs on past the gap over the inner unit, unshielded
# below, for as much again, so that Cs and Cf see the same wiring.
EAR      = 2.50

# Offsets in STEP of the left riser, channel track and right riser of each
# summing node. Every node gets the same length and crosses each other node
# three times. Of the 48 orders that keep the lengths equal, this one leaves
# the two sides of a path the closest in Magic's extraction, both to ground
# and to the other path's nodes. STEP and CLEAR were widened from 3.3 and 2.5
# because the closer route left path B's nodes 3.1 fF apart to ground.
ROUTE = {"tpa": (2, 3, 0), "tpb": (3, 0, 2), "tna": (0, 4, 1), "tnb": (1, 1, 3)}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), *layer))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=LABEL))


def left(col):
    return col * PITCH


def bottom(row):
    return (5 - row) * PITCH


def gap_above(row):
    return bottom(row) + UNIT + GAP / 2


def codes():
    return {(row + 1, col + 1): code for row, line in enumerate(PLACEMENT) for col, code in enumerate(line)}


def bottom_net(code):
    return code[0] + code[2] + code[1]


def top_net(code):
    return "t" + code[2] + code[1]


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# The top plate is contacted at one edge only. Magic counts any met4 over the
# capm as wiring to the bottom plate (its capm never shields met4 from met3),
# so no other met4 or met5 is drawn over a unit.
def contact(cell, x, y, direction):
    # via3 column inside a vertical capm edge, direction into the capm
    column = x + direction * (CUT_EDGE + CUT / 2)
    first = y - LANDING / 2 + ENCLOSE + CUT / 2
    for i in range(VIAS):
        cut(cell, VIA3, column, first + i * (CUT + CUT_GAP), CUT)


def active(cell, row, col, code):
    x, y = left(col), bottom(row)
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)
    box(cell, MET3, x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)

    # via2 tab below the plate, clear of capm
    slot = x + SLOTS[row - 1]
    box(cell, MET3, slot - 0.2, y - 0.5, slot + 0.2, y)
    cut(cell, VIA2, slot, y - 0.3, 0.2)

    # met2 track down to the bus under the dummy row
    bus = bus_y(bottom_net(code))
    box(cell, MET2, slot - TRACK / 2, bus - 0.2, slot + TRACK / 2, y - 0.1)
    cut(cell, VIA1, slot, bus, 0.15)


def dummy(cell, row, col):
    x, y = left(col), bottom(row)
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)

    # Tie the top plate to the ring on the ring's outer margin.
    centre = UNIT / 2
    outside = OUTER - 0.05
    ring_cut = CUT_EDGE + CUT + 0.05
    if row in (0, 5):
        sign = 1 if row == 0 else -1
        edge = y + UNIT if row == 0 else y
        box(cell, MET4, x + centre - LANDING / 2, edge - sign * DEPTH, x + centre + LANDING / 2, edge + sign * outside)
        for i in range(VIAS):
            along = x + centre - LANDING / 2 + ENCLOSE + CUT / 2 + i * (CUT + CUT_GAP)
            cut(cell, VIA3, along, edge - sign * (CUT_EDGE + CUT / 2), CUT)
            cut(cell, VIA3, along, edge + sign * ring_cut, CUT)
    else:
        sign = -1 if col == 0 else 1
        edge = x if col == 0 else x + UNIT
        box(cell, MET4, edge - sign * DEPTH, y + centre - LANDING / 2, edge + sign * outside, y + centre + LANDING / 2)
        contact(cell, edge, y + centre, -sign)
        contact(cell, edge + sign * (ring_cut + CUT_EDGE + CUT / 2), y + centre, -sign)


def ring(cell):
    # No substrate tap: the array holds no device that needs one, and its
    # extracted substrate capacitance goes to ground.
    x0, y0 = left(0) - OUTER, bottom(5) - OUTER
    x1, y1 = left(5) + UNIT + OUTER, bottom(0) + UNIT + OUTER
    inner = GAP - PLATE
    hx0, hy0 = left(1) - inner, bottom(4) - inner
    hx1, hy1 = left(4) + UNIT + inner, bottom(1) + UNIT + inner
    box(cell, MET3, x0, y0, x1, hy0)
    box(cell, MET3, x0, hy1, x1, y1)
    box(cell, MET3, x0, hy0, hx0, hy1)
    box(cell, MET3, hx1, hy0, x1, hy1)
    label(cell, MET3, "vssa", x0 + 0.3, y0 + 0.3)


# ------------------------------------------------------------------------------
# Bottom-plate bus, met1 under the bottom dummy row
# ------------------------------------------------------------------------------

def bus_y(net):
    return bottom(5) + UNIT - 1.5 - BUS.index(net) * 1.0


def bus(cell):
    x0, x1 = left(0) + 1.0, left(5) + UNIT - 1.0
    for net in BUS:
        y = bus_y(net)
        box(cell, MET1, x0, y - TRACK / 2, x1, y + TRACK / 2)
        label(cell, MET1, net, x0 + 0.2, y)


# ------------------------------------------------------------------------------
# Summing nodes: pair junctions, channel lines, risers and the top channel
# ------------------------------------------------------------------------------

# A pair of the right half (columns 4 and 3) is drawn as one of the left half
# (columns 1 and 2), mirrored about the array's centre.
MIRROR = left(1) + left(4) + UNIT


def half_box(cell, side, layer, x0, y0, x1, y1):
    if side > 0:
        x0, x1 = MIRROR - x1, MIRROR - x0
    box(cell, layer, x0, y0, x1, y1)


def half_contact(cell, side, x, y, direction):
    if side > 0:
        x, direction = MIRROR - x, -direction
    contact(cell, x, y, direction)


def half_cut(cell, side, x, y):
    cut(cell, VIA3, MIRROR - x if side > 0 else x, y, CUT)


def pair(cell, row, side):
    outer_edge, inner_edge = left(1) + UNIT, left(2)
    centre = inner_edge - GAP / 2
    landing = bottom(row) + UNIT - DROP - LANDING / 2
    line = gap_above(row)

    # junction across the gap, one via3 column in each unit
    half_box(cell, side, MET4, outer_edge - DEPTH, landing - LANDING / 2, inner_edge + DEPTH, landing + LANDING / 2)
    half_contact(cell, side, outer_edge, landing, -1)
    half_contact(cell, side, inner_edge, landing, 1)

    # up the gap and out along the channel above the row
    half_box(cell, side, MET4, centre - LINE / 2, landing, centre + LINE / 2, line + LINE / 2)
    half_box(cell, side, MET4, left(0) - 2 * LINE, line - LINE / 2, centre + LINE / 2 + EAR, line + LINE / 2)


def shields(cell, row, side):
    # Grounded met4 on both sides of the channel line keeps its fringe off the
    # bottom plates of the row's own units and of the row above. The via3 land
    # on the ring between the dummies.
    centre = left(2) - GAP / 2
    line = gap_above(row)
    near = LINE / 2 + SPACE
    start = left(0) + SPACE
    half_box(cell, side, MET4, start, line - near - SHIELD, centre - near, line - near)
    half_box(cell, side, MET4, start, line + near, centre + LINE / 2 + EAR + 1.0, line + near + SHIELD)
    for i in range(10):
        x = left(0) + 1.0 + i * 1.0
        half_cut(cell, side, x, line - near - SHIELD / 2)
        half_cut(cell, side, x, line + near + SHIELD / 2)


def riser(cell, x, y0, y1):
    box(cell, MET5, x - STRAP / 2, y0 - STRAP / 2, x + STRAP / 2, y1 + STRAP / 2)
    cut(cell, VIA4, x, y0, 0.8)
    cut(cell, VIA4, x, y1, 0.8)


def summing_node(cell, net):
    units = codes()
    row_left = next(row for row in range(1, 5) if top_net(units[row, 1]) == net)
    row_right = next(row for row in range(1, 5) if top_net(units[row, 4]) == net)
    pair(cell, row_left, -1)
    pair(cell, row_right, 1)

    out_left, up, out_right = ROUTE[net]
    x_left = left(0) - CLEAR - out_left * STEP
    x_right = left(5) + UNIT + CLEAR + out_right * STEP
    y = bottom(0) + UNIT + CLEAR + up * STEP
    y_left, y_right = gap_above(row_left), gap_above(row_right)
    box(cell, MET4, x_left - STRAP / 2, y_left - STRAP / 2, left(0), y_left + STRAP / 2)
    box(cell, MET4, left(5) + UNIT, y_right - STRAP / 2, x_right + STRAP / 2, y_right + STRAP / 2)
    riser(cell, x_left, y_left, y)
    riser(cell, x_right, y_right, y)
    box(cell, MET4, x_left - STRAP / 2, y - STRAP / 2, x_right + STRAP / 2, y + STRAP / 2)
    label(cell, MET4, net, (x_left + x_right) / 2, y)


def summing_nodes(cell):
    for net in ROUTE:
        summing_node(cell, net)
    for row in range(1, 5):
        shields(cell, row, -1)
        shields(cell, row, 1)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    library = gdstk.Library("cap_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cap_array")
    units = codes()
    for row in range(6):
        for col in range(6):
            if (row, col) in units:
                active(cell, row, col, units[row, col])
            else:
                dummy(cell, row, col)
    ring(cell)
    bus(cell)
    summing_nodes(cell)
    return library


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_array.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(path)
