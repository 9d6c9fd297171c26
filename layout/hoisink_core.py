#!/usr/bin/env python3
# hoisink core layout

import os
import sys

import gdstk

from primitives import (cuts, interleave, kit_cell, label, mim_unit, mos_row, netlist_sizes, rect, res_high_po, snap,
                        Straps, cut_count, strip_vias, tap_ring, via_stack, write_cells)

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
SINK = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_sink.spice"), "hoisink_sink")
STAGE = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_stage.spice"), "hoisink_stage")

# sink sizes
MIRROR_W = SINK["XM4"]["w"]
MIRROR_L = SINK["XM4"]["l"]
MIRROR_NF = int(SINK["XM4"]["nf"])
R4_W = SINK["XR4"]["w"]
R4_L = SINK["XR4"]["l"]
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_COUNT = sum(1 for device in SINK.values() if device["model"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40")
PNP_COLUMNS = 4
PNP_ROWS = PNP_COUNT // PNP_COLUMNS
PNP_PITCH = 6.44

# stage sizes
M12_L = STAGE["XM1"]["l"]
M1_NF = int(STAGE["XM1"]["nf"])
M2_NF = int(STAGE["XM2"]["nf"])
M12_FINGER_W = STAGE["XM1"]["w"] / M1_NF
M3_W = STAGE["XM3"]["w"]
M3_L = STAGE["XM3"]["l"]
M3_NF = int(STAGE["XM3"]["nf"])
RS3_W = STAGE["XRS3"]["w"]
RS3_L = STAGE["XRS3"]["l"]
MEN_W = STAGE["XMEN"]["w"]
MEN_L = STAGE["XMEN"]["l"]
MEN_NF = int(STAGE["XMEN"]["nf"])
CG2_W = STAGE["XCG2_1"]["w"]
CG2_L = STAGE["XCG2_1"]["l"]
CG2_VSS_UNITS = 4
CG2_ENB_UNITS = 2

# strap width of VLO and VSS where the full current flows
TRUNK_WIDTH = 12.0

# stage ring and bar spacing
RING_W = 0.41
RING_GAP = 0.6
BAR_REACH = 0.56
HVI_CLEARANCE = 1.2

def draw_sink(library):
    cell = gdstk.Cell("hoisink_sink")
    pnp = kit_cell(PNP_CELL)
    library.add(pnp)

    # place the mirror rows, each a dummy, three units and a dummy on one diffusion
    finger_w = MIRROR_W / MIRROR_NF
    units = 5
    fingers = units * MIRROR_NF
    groups = [(0, MIRROR_NF - 1), (MIRROR_NF, 4 * MIRROR_NF - 1), (4 * MIRROR_NF, fingers - 1)]
    row_pitch = finger_w + 3.6
    ring_width = 0.41
    ring_x0, ring_y0 = 0.0, 0.0
    diff_x0 = ring_x0 + ring_width + 0.6
    diff_y0 = ring_y0 + ring_width + 0.3 + 2.6
    rows = []
    for row in range(3):
        y = diff_y0 + row * row_pitch
        rows.append(mos_row(cell, "nfet_g5v0d10v5", finger_w, MIRROR_L, fingers, diff_x0, y,
                            groups=groups, sd_bottom=y - 2.6))
    row_length = rows[0]["diff"][2] - rows[0]["diff"][0]
    ring_x1 = diff_x0 + row_length + 0.6 + ring_width
    ring_y1 = rows[-1]["diff"][3] + 0.56 + 0.4 + ring_width
    ring = tap_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1, "p", thick=True, width=ring_width)

    # place the B spine beside the ring
    spine_x0 = ring_x1 + 0.6
    spine_x1 = spine_x0 + 1.5

    # wire sources, drains and gates of the mirror
    drain_sd = [unit * MIRROR_NF + k for unit in range(1, 4) for k in range(1, MIRROR_NF, 2)]
    m4_sd = [2 * MIRROR_NF + k for k in range(1, MIRROR_NF, 2)]
    vss_sd = [index for index in range(fingers + 1) if index not in drain_sd]
    centre_sd = 2 * MIRROR_NF + MIRROR_NF // 2
    for row_index, row in enumerate(rows):
        bottom = row["diff"][1]
        vss_bus = rect(cell, "met2", ring_x0, bottom - 1.5, ring_x1, bottom - 0.5)
        b_bus = rect(cell, "met2", row["strips"][drain_sd[0]][0] - 0.3, bottom - 2.6, spine_x1, bottom - 1.8)
        for index in vss_sd:
            strip = row["strips"][index]
            via_stack(cell, (strip[0], vss_bus[1], strip[2], vss_bus[3]), "met1", "met2")
        for side in ring[2:]:
            via_stack(cell, (side[0], vss_bus[1], side[2], vss_bus[3]), "met1", "met2")
        for index in drain_sd:
            if row_index == 1 and index in m4_sd:
                continue
            strip = row["strips"][index]
            via_stack(cell, (strip[0], b_bus[1], strip[2], b_bus[3]), "met1", "met2")
        via_stack(cell, (spine_x0, b_bus[1], spine_x1, b_bus[3]), "met2", "met3")

        # tie the dummy gates to their own drain
        for sd_index in (1, fingers - 1):
            centre = row["sd"][sd_index]
            rect(cell, "li", centre - 0.085, row["diff"][3], centre + 0.085, row["diff"][3] + 0.425)

        # lift the DRIVE bar to met3
        bar = row["bars"][1]
        centre = row["sd"][centre_sd]
        via_stack(cell, (centre - 0.4, bar[1], centre + 0.4, bar[3]), "met1", "met3")

    # tie the M4 drain to its gate bar
    for index in m4_sd:
        strip = rows[1]["strips"][index]
        rect(cell, "met1", strip[0], strip[3], strip[2], rows[1]["bars"][1][3])

    # place the PNP array
    r4_x = spine_x1 + 0.6 + 1.625 + 0.5
    array_x0 = r4_x + 1.625 + 2.0
    trunk_top = ring_y0 + ring_width
    array_y0 = trunk_top - 0.625
    array = gdstk.Reference(pnp, (snap(array_x0), snap(array_y0)), columns=PNP_COLUMNS, rows=PNP_ROWS,
                            spacing=(PNP_PITCH, PNP_PITCH))
    cell.add(array)
    array_x1 = array_x0 + (PNP_COLUMNS - 1) * PNP_PITCH + 6.7
    array_y1 = array_y0 + (PNP_ROWS - 1) * PNP_PITCH + 6.7

    # draw the collector mesh on met1 over the merged collector rings
    mesh_x1 = array_x0 + PNP_COLUMNS * PNP_PITCH + 0.625
    mesh_y1 = array_y0 + PNP_ROWS * PNP_PITCH + 0.625
    for column in range(PNP_COLUMNS + 1):
        x = array_x0 + column * PNP_PITCH
        rect(cell, "met1", x - 0.365, array_y0 - 0.365, x + 0.625, mesh_y1)
    for row in range(PNP_ROWS + 1):
        y = array_y0 + row * PNP_PITCH
        rect(cell, "met1", array_x0 - 0.365, y - 0.365, mesh_x1, y + 0.625)
    for column in range(PNP_COLUMNS):
        for row in range(PNP_ROWS):
            cx = array_x0 + column * PNP_PITCH
            cy = array_y0 + row * PNP_PITCH
            for lx in (0.13, 6.075):
                cuts(cell, "mcon", cx + lx, cy + 0.25, cx + lx + 0.495, cy + 6.45, pitch=0.5)
            for ly in (0.13, 6.075):
                cuts(cell, "mcon", cx + 0.7, cy + ly, cx + 6.0, cy + ly + 0.495, pitch=0.5)

            # contact the base ring along its top side and lift both corners to met3
            rect(cell, "met1", cx + 0.945, cy + 5.395, cx + 5.755, cy + 5.755)
            cuts(cell, "mcon", cx + 1.005, cy + 5.395, cx + 5.695, cy + 5.755, pitch=0.5)
            for ix in (0.945, 5.2):
                via_stack(cell, (cx + ix, cy + 5.395, cx + ix + 0.555, cy + 5.755), "met1", "met3")

            # lift the emitter to met2
            emitter_cuts = cuts(cell, "via1", cx + 1.825 + 0.085, cy + 1.825 + 0.085, cx + 4.875 - 0.085,
                                cy + 4.875 - 0.085, pitch=0.5)

    # join the base rows to the spine on met3
    for row in range(PNP_ROWS):
        cy = array_y0 + row * PNP_PITCH
        rect(cell, "met3", spine_x0, cy + 5.2, array_x0 + (PNP_COLUMNS - 1) * PNP_PITCH + 5.755, cy + 5.95)
    spine_y1 = array_y0 + (PNP_ROWS - 1) * PNP_PITCH + 5.95
    rect(cell, "met3", spine_x0, rows[0]["diff"][1] - 2.6, spine_x1, spine_y1)

    # place R4 between the spine and the array, VLO end up
    top_y = max(array_y1, ring_y1) + 0.6
    r4_y = top_y - 1.0 - 2.08 - R4_L
    heads = res_high_po(cell, r4_x, r4_y, R4_W, R4_L)
    low_head, high_head = heads
    via_stack(cell, low_head, "met1", "met3")
    head_low, head_high = low_head[1], low_head[3]

    # merge the head with a base row that would stand closer than the met3 spacing
    for row in range(PNP_ROWS):
        strip_low = array_y0 + row * PNP_PITCH + 5.2
        strip_high = strip_low + 0.75
        if strip_high < head_low < strip_high + 0.3:
            head_low = strip_low
        if strip_low - 0.3 < head_high < strip_low:
            head_high = strip_high
    rect(cell, "met3", spine_x0, head_low, low_head[2], head_high)
    via_stack(cell, high_head, "met1", "met2")
    rect(cell, "met2", high_head[0], high_head[1], high_head[2], top_y)

    # draw the VLO trunk and emitter columns
    trunk_x0 = ring_x0
    trunk_x1 = mesh_x1
    rect(cell, "met2", trunk_x0, top_y, trunk_x1, top_y + TRUNK_WIDTH)
    for column in range(PNP_COLUMNS):
        cx = array_x0 + column * PNP_PITCH
        rect(cell, "met2", cx + 1.825, array_y0 + 1.825, cx + 4.875, top_y)

    # draw the VSS trunk under the ring and the array
    rect(cell, "met1", trunk_x0, trunk_top - TRUNK_WIDTH, trunk_x1, trunk_top)

    # run the DRIVE spine down to the lower edge
    centre = rows[0]["sd"][centre_sd]
    rect(cell, "met3", centre - 0.5, trunk_top - TRUNK_WIDTH, centre + 0.5, rows[-1]["bars"][1][3] + 0.2)

    # label the ports and the base
    label(cell, "VLO", "met2", (trunk_x0 + trunk_x1) / 2, top_y + TRUNK_WIDTH / 2)
    label(cell, "VSS", "met1", (trunk_x0 + trunk_x1) / 2, trunk_top - TRUNK_WIDTH / 2)
    label(cell, "DRIVE", "met3", centre, trunk_top - TRUNK_WIDTH + 0.5)
    label(cell, "B", "met3", (spine_x0 + spine_x1) / 2, spine_y1 - 1.0)

    # record the supply paths, each column and mesh line carrying the whole current as a bound
    # A mesh line loaded evenly along its length drops what half its length would at the full current.
    straps = Straps("hoisink_sink")
    column = 4.875 - 1.825
    straps.add("VLO to the farthest emitter", [
        ("met2", (trunk_x1 - trunk_x0) / 2, TRUNK_WIDTH),
        ("met2", top_y - array_y0 - 1.825, PNP_COLUMNS * column),
        ("via1", PNP_COLUMNS * emitter_cuts)])
    straps.add("VSS to the collector mesh", [
        ("met1", (trunk_x1 - trunk_x0) / 2, TRUNK_WIDTH),
        ("met1", (mesh_y1 - trunk_top) / 2, (PNP_COLUMNS + 1) * 0.99)])
    return cell


def draw_stage(library):
    cell = gdstk.Cell("hoisink_stage")
    vss_top = TRUNK_WIDTH
    ring_y0 = vss_top + 1.0

    # place M3 and RS3 in one thick-oxide p-tap ring
    ring_a_x0 = 1.0
    m3_x0 = ring_a_x0 + RING_W + RING_GAP
    m3_y0 = ring_y0 + RING_W + BAR_REACH + 0.5
    m3 = mos_row(cell, "nfet_g5v0d10v5", M3_W / M3_NF, M3_L, M3_NF, m3_x0, m3_y0, bar="bottom")
    rs_x = m3["diff"][2] + 1.5 + RS3_W / 2
    s3b_head, s3_head = res_high_po(cell, rs_x, m3_y0 + 2.2, RS3_W, RS3_L)
    ring_a = (ring_a_x0, ring_y0, s3_head[2] + 0.8 + RING_W, m3["diff"][3] + 0.13 + 0.5 + RING_W)
    tap_ring(cell, *ring_a, "p", thick=True, width=RING_W)
    hvi_a_x1 = ring_a[2] + 0.185

    # place the EN switch in its own thin-oxide p-tap ring, clear of HVI
    ring_x_x0 = hvi_a_x1 + HVI_CLEARANCE
    men_x0 = ring_x_x0 + RING_W + RING_GAP
    men_y0 = ring_y0 + RING_W + RING_GAP
    men = mos_row(cell, "nfet_01v8", MEN_W / MEN_NF, MEN_L, MEN_NF, men_x0, men_y0, bar="top")
    ring_x = (ring_x_x0, ring_y0, men["diff"][2] + RING_GAP + RING_W, men["diff"][3] + BAR_REACH + 0.5 + RING_W)
    tap_ring(cell, *ring_x, "p", thick=False, width=RING_W)

    # leave a channel for the G2 bus between the rows
    channel_y0 = max(ring_a[3], ring_x[3])
    g2_bus_y = (channel_y0 + 0.8, channel_y0 + 1.8)

    # place M1 and M2 in one n-well with an n-tap ring
    ring_b_x0 = ring_a_x0
    ring_b_y0 = channel_y0 + 2.6
    pair_x0 = ring_b_x0 + RING_W + RING_GAP
    pair_y0 = ring_b_y0 + RING_W + BAR_REACH + 0.5
    pair = mos_row(cell, "pfet_g5v0d10v5", M12_FINGER_W, M12_L, M1_NF + M2_NF, pair_x0, pair_y0, bar="bottom")
    ring_b = (ring_b_x0, ring_b_y0, pair["diff"][2] + RING_GAP + RING_W, pair["diff"][3] + 0.13 + 0.5 + RING_W)
    tap_ring(cell, *ring_b, "n", thick=True, width=RING_W)
    well_x1 = ring_b[2] + 0.33
    device_x1 = max(hvi_a_x1, ring_x[2], well_x1)

    # place the MIM block in two rows, VSS units first and ENB_INT units at the far end
    rows = 2
    columns = (CG2_VSS_UNITS + CG2_ENB_UNITS) // rows
    vss_columns = CG2_VSS_UNITS // rows
    column_x = []
    x = device_x1 + 6.0
    for column in range(columns):
        x += 0.0 if column == 0 else 3.0 if column == vss_columns else 2.0
        column_x.append(snap(x))
        x += CG2_W
    row_y = [snap(vss_top + 2.0 + row * (CG2_L + 2.0)) for row in range(rows)]
    for cx in column_x:
        for ry in row_y:
            mim_unit(cell, cx, ry, CG2_W, CG2_L)
    mim_x1 = column_x[-1] + CG2_W
    mim_y1 = row_y[-1] + CG2_L

    # join the bottom plates, VSS down onto its rail
    vss_sheet = rect(cell, "met3", column_x[0] - 0.2, vss_top - 6.0,
                     column_x[vss_columns - 1] + CG2_W + 0.2, mim_y1 + 0.2)
    enb_sheet = rect(cell, "met3", column_x[vss_columns] - 0.2, row_y[0] - 0.2, mim_x1 + 0.2, mim_y1 + 0.2)
    enb_y = row_y[0] + CG2_L / 2
    enb_stub = rect(cell, "met3", enb_sheet[2], enb_y - 1.0, enb_sheet[2] + 3.0, enb_y + 1.0)
    via_stack(cell, (vss_sheet[0], vss_sheet[1], vss_sheet[2], vss_top), "met2", "met3")

    # join the top plates on met4
    for cx in column_x:
        xc = cx + CG2_W / 2
        rect(cell, "met4", xc - 1.0, row_y[0] + CG2_L / 2, xc + 1.0, row_y[-1] + CG2_L / 2)
    for ry in row_y:
        yc = ry + CG2_L / 2
        rect(cell, "met4", column_x[0] + CG2_W / 2, yc - 1.0, column_x[-1] + CG2_W / 2, yc + 1.0)

    # draw the rails across the whole cell
    cell_x1 = enb_stub[2] + 1.0
    vlo_y0 = mim_y1 + 2.5
    rect(cell, "met2", 0, 0, cell_x1, vss_top)
    vlo_rail = rect(cell, "met2", 0, vlo_y0, cell_x1, vlo_y0 + TRUNK_WIDTH)

    # tie both p-tap rings down to VSS
    for ring in (ring_a, ring_x):
        rect(cell, "met1", ring[0], vss_top - 3.0, ring[2], ring[1] + RING_W)
        via_stack(cell, (ring[0], vss_top - 3.0, ring[2], vss_top), "met1", "met2")

    # tie the n-tap ring and the M1 and M2 sources up to VLO
    vlo_tie = rect(cell, "met1", ring_b[0], ring_b[3] - RING_W, ring_b[2], ring_b[3] + 4.0)
    rect(cell, "met2", ring_b[0], ring_b[3] + 0.5, ring_b[0] + TRUNK_WIDTH + 0.5, vlo_y0 + 0.1)
    via_stack(cell, (ring_b[0], ring_b[3] + 0.5, ring_b[0] + TRUNK_WIDTH + 0.5, vlo_tie[3]), "met1", "met2")

    # double the long VLO drop on met3, which keeps it under 10 mV at 12 mA
    rect(cell, "met3", ring_b[0], ring_b[3] + 0.5, ring_b[0] + TRUNK_WIDTH + 0.5, vlo_y0 + TRUNK_WIDTH)
    for y0, y1 in ((ring_b[3] + 0.5, vlo_tie[3]), (vlo_y0, vlo_y0 + TRUNK_WIDTH)):
        cuts(cell, "via2", ring_b[0] + 0.1, y0 + 0.1, ring_b[0] + TRUNK_WIDTH + 0.4, y1 - 0.1)
    for centre in pair["sd"][0::2]:
        rect(cell, "met1", centre - 0.145, pair["diff"][3] - 0.2, centre + 0.145, ring_b[3] - 0.2)

    # spread the M2 drains evenly among the M1 drains, each drain shared by two fingers of one device
    drains = pair["sd"][1::2]
    m2_slots = interleave(len(drains), M2_NF // 2)
    m1_drains = [centre for index, centre in enumerate(drains) if index not in m2_slots]
    m2_drains = [centre for index, centre in enumerate(drains) if index in m2_slots]

    # tie the M1 drains to the gate bar
    bar = pair["bars"][0]
    for centre in m1_drains:
        rect(cell, "met1", centre - 0.145, bar[3] - 0.1, centre + 0.145, pair["diff"][1] + 0.1)

    # collect the M2 drains on the DRIVE bar and take it out to the left edge
    drive_y = (pair["diff"][1] + 0.5, pair["diff"][1] + 2.0)
    drive_bar = rect(cell, "met2", 0, drive_y[0], m2_drains[-1] + 0.4, drive_y[1])
    for centre in m2_drains:
        strip_vias(cell, centre, *drive_y)

    # drop G2 from the gate bar to the bus
    riser = rect(cell, "met2", bar[0], g2_bus_y[0], bar[0] + 2.0, bar[3])
    cuts(cell, "via1", riser[0] + 0.085, bar[1] + 0.085, riser[2] - 0.085, bar[3] - 0.085)

    # lift the M3 drains to the bus
    m3_g2_y = (m3["diff"][1] + 7.6, m3["diff"][1] + 9.2)
    m3_drains = m3["sd"][1::2]
    rect(cell, "met2", m3_drains[0] - 0.4, m3_g2_y[0], m3_drains[-1] + 0.4, g2_bus_y[1])
    for centre in m3_drains:
        strip_vias(cell, centre, *m3_g2_y)

    # run the G2 bus to the MIM block and up to met4
    g2_stack = (device_x1 + 1.0, g2_bus_y[0], device_x1 + 2.5, g2_bus_y[1] + 0.5)
    g2_bus = rect(cell, "met2", min(bar[0], m3_drains[0] - 0.4), g2_bus_y[0], g2_stack[2], g2_bus_y[1])
    via_stack(cell, g2_stack, "met2", "met4")
    rect(cell, "met4", g2_stack[0], g2_stack[1], column_x[0] + CG2_W / 2 + 1.0, g2_stack[3])

    # join the M3 sources to the upper head of RS3
    s3_y = (s3_head[1] + 0.2, s3_head[1] + 1.8)
    s3_bar = rect(cell, "met2", m3["sd"][0] - 0.4, s3_y[0], s3_head[2], s3_y[1])
    via_stack(cell, (s3_head[0], s3_y[0], s3_head[2], s3_y[1]), "met1", "met2")
    for centre in m3["sd"][0::2]:
        strip_vias(cell, centre, *s3_y)

    # join the lower head of RS3 to the switch drains
    s3b_y = (s3b_head[1] + 0.2, s3b_head[3] - 0.2)
    rect(cell, "met2", s3b_head[0], s3b_y[0], men["sd"][-2] + 0.4, s3b_y[1])
    via_stack(cell, (s3b_head[0], s3b_y[0], s3b_head[2], s3b_y[1]), "met1", "met2")
    for centre in men["sd"][1::2]:
        strip_vias(cell, centre, *s3b_y)

    # tie the switch sources to its ring
    for centre in men["sd"][0::2]:
        rect(cell, "met1", centre - 0.145, ring_x[1] + 0.2, centre + 0.145, men["diff"][1] + 0.1)

    # bring GATE to the left edge and EN_INT up into the channel on met2
    gate_bar = m3["bars"][0]
    gate_lead = rect(cell, "met2", 0, gate_bar[1], gate_bar[0] + 0.5, gate_bar[3])
    via_stack(cell, (gate_bar[0], gate_bar[1], gate_bar[0] + 0.5, gate_bar[3]), "met1", "met2")
    en_bar = men["bars"][0]
    en_lead = rect(cell, "met2", en_bar[0], en_bar[1], en_bar[0] + 0.5, channel_y0 + 0.4)
    via_stack(cell, (en_bar[0], en_bar[1], en_bar[0] + 0.5, en_bar[3]), "met1", "met2")

    # label the ports and the inner nets
    label(cell, "VLO", "met2", 1.0, (vlo_rail[1] + vlo_rail[3]) / 2)
    label(cell, "VSS", "met2", 1.0, vss_top / 2)
    label(cell, "GATE", "met2", 0.2, (gate_lead[1] + gate_lead[3]) / 2)
    label(cell, "DRIVE", "met2", 0.2, (drive_bar[1] + drive_bar[3]) / 2)
    label(cell, "EN_INT", "met2", (en_lead[0] + en_lead[2]) / 2, en_lead[3] - 0.2)
    label(cell, "ENB_INT", "met3", enb_stub[2] - 0.5, enb_y)
    label(cell, "G2", "met2", g2_stack[0] - 1.0, (g2_bus[1] + g2_bus[3]) / 2)
    label(cell, "S3", "met2", s3_bar[0] + 0.2, (s3_bar[1] + s3_bar[3]) / 2)

    # record the supply paths from the ports at the left edge
    # Each end's via2 array is counted in series with both layers, which bounds the drop from above.
    straps = Straps("hoisink_stage")
    tie_width = TRUNK_WIDTH + 0.5
    straps.add("VLO to the M1 and M2 sources", [
        ("via2", cut_count("via2", ring_b[0], vlo_y0, ring_b[0] + tie_width, vlo_y0 + TRUNK_WIDTH)),
        ("met2+met3", vlo_y0 - ring_b[3] - 0.5, tie_width),
        ("via2", cut_count("via2", ring_b[0], ring_b[3] + 0.5, ring_b[0] + tie_width, vlo_tie[3])),
        ("via1", cut_count("via1", ring_b[0], ring_b[3] + 0.5, ring_b[0] + tie_width, vlo_tie[3])),
        ("met1", ring_b[2] - ring_b[0] - tie_width, vlo_tie[3] - vlo_tie[1])])
    for ring, name in ((ring_a, "M3"), (ring_x, "the EN switch")):
        straps.add(f"VSS to the ring of {name}", [
            ("met2", ring[2], vss_top),
            ("via1", cut_count("via1", ring[0], vss_top - 3.0, ring[2], vss_top)),
            ("met1", ring[1] + RING_W - vss_top, ring[2] - ring[0])])
    return cell


CELLS = (draw_stage, draw_sink)


if __name__ == "__main__":
    write_cells(CELLS, sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds"), "hoisink_core")
