#!/usr/bin/env python3
# hoisink decap layout

import math
import os
import sys

import gdstk

from primitives import LAYER, Straps, cuts, label, mim_unit, netlist_sizes, rect, snap, via_stack, write_cells

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
DECAP = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_decap.spice"), "hoisink_decap")
FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")

# unit sizes
UNIT_W = DECAP["XC1"]["w"]
UNIT_L = DECAP["XC1"]["l"]
UNIT_COUNT = int(DECAP["XC1"]["m"])

# array shape, the long side along the straps
COLUMNS = 15
ROWS = math.ceil(UNIT_COUNT / COLUMNS)
UNIT_GAP = 2.0
PITCH_X = UNIT_W + UNIT_GAP
PITCH_Y = UNIT_L + UNIT_GAP

# straps along the lower edge, VSS outermost
VSS_STRAP = 24.0
VLO_STRAP = 24.0
STRAP_GAP = 2.0
ARM = 2.0
PAD = 1.4
COLUMN_WIDTH = UNIT_W

# via4 pitch a grid step over the minimum, so that snapping each cut never closes a space
VIA4_PITCH = 1.62


def count_shapes(cell, layer, box):
    """Number of shapes of one layer whose lower left corner lies inside box."""
    x0, y0, x1, y1 = box
    number, datatype = LAYER[layer]
    return sum(1 for polygon in cell.polygons
               if polygon.layer == number and polygon.datatype == datatype
               and x0 <= polygon.points[:, 0].min() < x1 and y0 <= polygon.points[:, 1].min() < y1)


def draw_decap(library):
    cell = gdstk.Cell("hoisink_decap")
    straps = Straps("hoisink_decap")

    # place the units row by row from the straps
    array_x0 = 0.2
    vlo_y0 = VSS_STRAP + STRAP_GAP
    vlo_y1 = vlo_y0 + VLO_STRAP
    array_y0 = vlo_y1 + STRAP_GAP + 0.2
    units = []
    for index in range(UNIT_COUNT):
        row, column = divmod(index, COLUMNS)
        x = snap(array_x0 + column * PITCH_X)
        y = snap(array_y0 + row * PITCH_Y)
        mim_unit(cell, x, y, UNIT_W, UNIT_L, arm=ARM)
        units.append((x, y))
    used_columns = min(COLUMNS, UNIT_COUNT)
    array_x1 = array_x0 + (used_columns - 1) * PITCH_X + UNIT_W
    array_y1 = array_y0 + (ROWS - 1) * PITCH_Y + UNIT_L
    cell_x1 = array_x1 + 0.2

    # join the bottom plates in one met3 sheet that runs down into the VSS strap
    rect(cell, "met3", 0, 0, cell_x1, array_y1 + 0.2)

    # join the top plate arms on met4 across the gaps
    for row in range(ROWS):
        yc = array_y0 + row * PITCH_Y + UNIT_L / 2
        row_units = min(COLUMNS, UNIT_COUNT - row * COLUMNS)
        rect(cell, "met4", array_x0 + UNIT_W / 2, yc - ARM / 2,
             array_x0 + (row_units - 1) * PITCH_X + UNIT_W / 2, yc + ARM / 2)
    for column in range(used_columns):
        xc = array_x0 + column * PITCH_X + UNIT_W / 2
        column_rows = len(range(column, UNIT_COUNT, COLUMNS))
        top = array_y0 + (column_rows - 1) * PITCH_Y + UNIT_L / 2
        rect(cell, "met4", xc - ARM / 2, vlo_y0, xc + ARM / 2, top)

    # draw the VLO strap on met4 and met5
    via_stack(cell, (0, vlo_y0, cell_x1, vlo_y1), "met4", "met5")

    # run one met5 column over each unit column and drop via4 onto every across arm
    for column in range(used_columns):
        x = array_x0 + column * PITCH_X
        column_rows = len(range(column, UNIT_COUNT, COLUMNS))
        top = array_y0 + (column_rows - 1) * PITCH_Y + UNIT_L
        rect(cell, "met5", x + UNIT_W / 2 - COLUMN_WIDTH / 2, vlo_y0, x + UNIT_W / 2 + COLUMN_WIDTH / 2, top)

    # Magic reads via4 stacked on the via3 of a top plate as a broken MiM contact, so the via4 land on
    # a met4 pad beside the across arm, clear of every via3 of the unit.
    via4_counts = []
    for x, y in units:
        xc, yc = x + UNIT_W / 2, y + UNIT_L / 2
        pad = rect(cell, "met4", x + 0.195, yc + ARM / 2, x + UNIT_W - 0.195, yc + ARM / 2 + PAD)
        count = 0
        for x0, x1 in ((pad[0] + 0.19, xc - ARM / 2 - 0.2), (xc + ARM / 2 + 0.2, pad[2] - 0.19)):
            count += cuts(cell, "via4", x0, pad[3] - 0.19 - 0.8, x1, pad[3] - 0.19, pitch=VIA4_PITCH)
        via4_counts.append(count)

    # label the ports at the middle of their straps
    middle = cell_x1 / 2
    label(cell, "VSS", "met3", middle, VSS_STRAP / 2)
    label(cell, "VLO", "met5", middle, (vlo_y0 + vlo_y1) / 2)

    # record the path to the unit farthest from the ports
    far_index = max(range(UNIT_COUNT), key=lambda index: abs(units[index][0] + UNIT_W / 2 - middle)
                    + units[index][1])
    far_x, far_y = units[far_index]
    far_xc, far_yc = far_x + UNIT_W / 2, far_y + UNIT_L / 2
    lateral = abs(far_xc - middle)
    via3_count = count_shapes(cell, "via3", (far_x, far_y, far_x + UNIT_W, far_y + UNIT_L))
    straps.add("VLO to farthest unit", [
        ("met5", lateral, VLO_STRAP),
        ("met5", far_yc - vlo_y1, COLUMN_WIDTH),
        ("via4", via4_counts[far_index]),
        ("met4", 1.0, ARM),
        ("via3", via3_count),
    ])

    # VSS runs along the band under both straps, then up one pitch-wide column of the sheet
    band = array_y0 - 0.2
    straps.add("VSS to farthest unit", [
        ("met3", lateral, band),
        ("met3", far_yc - band, PITCH_X),
    ])
    print(f"hoisink_decap: {UNIT_COUNT} units in {ROWS} rows of {COLUMNS}, farthest unit at "
          f"({far_xc:.1f}, {far_yc:.1f}) um")
    for path, ohm in straps.paths.items():
        print(f"  {path}: {ohm:.3f} Ohm")
    return cell


CELLS = (draw_decap,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_decap")
