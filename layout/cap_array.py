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
INSET    = 0.25                       # met4 pad inside capm
OUTER    = 0.65                       # ring met3 past the dummies, holds via3
VIAS     = 5                          # via3 per side of a unit
SLOTS    = [2.50, 4.51, 6.52, 8.53]   # bottom-plate track offsets in a column
STRAP    = 1.60                       # met4 strap, extension, met5 riser
TRACK    = 0.40                       # met2 tracks and met1 bus
STEP     = 3.30                       # riser and channel pitch
CLEAR    = 2.50                       # ring capm edge to first riser or channel

# Offsets in STEP of the left riser, channel track and right riser of each
# summing node. Every node gets the same length and crosses each other node
# three times. Of the 48 orders that keep the lengths equal, this one leaves
# the two sides of a path the closest in Magic's extraction, both to ground
# and to the other path's nodes.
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

def unit(cell, row, col):
    x, y = left(col), bottom(row)
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)

    # Magic extracts this pad's overlap with the bottom plate as about 10.7 fF
    # of wiring beside the device, because its rules never let capm shield
    # met4 from met3. In silicon the top plate takes nearly all of that field.
    box(cell, MET4, x + INSET, y + INSET, x + UNIT - INSET, y + UNIT - INSET)
    pitch = 2.0
    start = (UNIT - (VIAS - 1) * pitch) / 2
    for i in range(VIAS):
        for j in range(VIAS):
            cut(cell, VIA3, x + start + i * pitch, y + start + j * pitch, 0.2)


def active(cell, row, col, code):
    x, y = left(col), bottom(row)
    unit(cell, row, col)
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
    unit(cell, row, col)

    # Tie the top plate to the ring through via3 on the ring's outer margin.
    centre = UNIT / 2
    if row in (0, 5):
        sign = 1 if row == 0 else -1
        edge = y + UNIT if row == 0 else y
        box(cell, MET4, x + centre - 0.6, edge - sign * 0.5, x + centre + 0.6, edge + sign * 0.6)
        for dx in (-0.3, 0.3):
            cut(cell, VIA3, x + centre + dx, edge + sign * 0.4, 0.2)
    else:
        sign = -1 if col == 0 else 1
        edge = x if col == 0 else x + UNIT
        box(cell, MET4, edge - sign * 0.5, y + centre - 0.6, edge + sign * 0.6, y + centre + 0.6)
        for dy in (-0.3, 0.3):
            cut(cell, VIA3, edge + sign * 0.4, y + centre + dy, 0.2)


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
# Summing nodes: straps, extensions, risers and the channel above the array
# ------------------------------------------------------------------------------

def straps(cell):
    for row in range(1, 5):
        y = bottom(row) + UNIT / 2
        top = bottom(row) + UNIT - INSET
        ear = gap_above(row) + STRAP / 2
        for col in (1, 3):
            box(cell, MET4, left(col) + UNIT - 1.0, y - STRAP / 2, left(col + 1) + 1.0, y + STRAP / 2)

            # An ear on both ends of the pair, so that Cs and Cf see the same
            # met4 near their plate edges. The outer ear joins the extension.
            # The inner one reaches 0.3 um into the centre gap, which matches
            # the extension's fringe to the outer unit in Magic's extraction.
            first, last = left(col) + INSET, left(col + 1) + UNIT - INSET
            if col == 1:
                box(cell, MET4, first, top - 0.5, first + 1.2, ear)
                box(cell, MET4, last - 1.2, top - 0.5, last + 0.3, ear)
            else:
                box(cell, MET4, first - 0.3, top - 0.5, first + 1.2, ear)
                box(cell, MET4, last - 1.2, top - 0.5, last, ear)


def extension(cell, row, side, reach):
    y = gap_above(row)
    if side < 0:
        box(cell, MET4, reach - STRAP / 2, y - STRAP / 2, left(1) + INSET + 1.2, y + STRAP / 2)
    else:
        box(cell, MET4, left(4) + UNIT - INSET - 1.2, y - STRAP / 2, reach + STRAP / 2, y + STRAP / 2)


def riser(cell, x, y0, y1):
    box(cell, MET5, x - STRAP / 2, y0 - STRAP / 2, x + STRAP / 2, y1 + STRAP / 2)
    cut(cell, VIA4, x, y0, 0.8)
    cut(cell, VIA4, x, y1, 0.8)


def summing_node(cell, net):
    units = codes()
    row_left = next(row for row in range(1, 5) if top_net(units[row, 1]) == net)
    row_right = next(row for row in range(1, 5) if top_net(units[row, 4]) == net)
    out_left, up, out_right = ROUTE[net]
    x_left = left(0) - CLEAR - out_left * STEP
    x_right = left(5) + UNIT + CLEAR + out_right * STEP
    y = bottom(0) + UNIT + CLEAR + up * STEP
    extension(cell, row_left, -1, x_left)
    extension(cell, row_right, 1, x_right)
    riser(cell, x_left, gap_above(row_left), y)
    riser(cell, x_right, gap_above(row_right), y)
    box(cell, MET4, x_left - STRAP / 2, y - STRAP / 2, x_right + STRAP / 2, y + STRAP / 2)
    label(cell, MET4, net, (x_left + x_right) / 2, y)


def summing_nodes(cell):
    straps(cell)
    for net in ROUTE:
        summing_node(cell, net)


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
