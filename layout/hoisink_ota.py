#!/usr/bin/env python3
# hoisink error amplifier layout

import os
import sys

import gdstk

from primitives import (Straps, Tracks, arrive, cuts, draw_row, label, lift, mim_unit, netlist_sizes, rect, res_high_po,
                        row_length, row_tap, spacing_after, tap_ring, vdd_sheet, via_stack, vss_sheet, write_cells)

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
OTA = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_ota.spice"), "hoisink_ota")
FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")


def finger(name):
    device = OTA[name]
    count = int(device.get("nf", 1))
    return device["w"] / count, device["l"], count


def same_size(names):
    sizes = {finger(name) for name in names}
    if len(sizes) != 1:
        sys.exit(f"hoisink_ota: {', '.join(names)} share a row but differ in size: {sorted(sizes)}")
    return sizes.pop()


# device sizes
PAIR_W, PAIR_L, PAIR_NF = same_size(["XIP", "XIN"])
NBIAS_W, NBIAS_L, _ = same_size(["XT1", "XT2", "XEC1", "XEC2", "XNF", "XNG"])
LOWER_W, LOWER_L, _ = same_size(["XNC", "XNO"])
LOAD_W, LOAD_L, LOAD_NF = same_size(["XPA", "XPB"])
MIRROR_W, MIRROR_L, MIRROR_NF = same_size(["XPAO", "XPBO"])
TRIP_W, TRIP_L, _ = same_size(["XPX", "XPF"])
PULL_W, PULL_L, PULL_NF = finger("XPG")
RZ_W, RZ_L = OTA["XRZ"]["w"], OTA["XRZ"]["l"]
MXR_W, MXR_L = OTA["XMXR"]["w"], OTA["XMXR"]["l"]
RDR_W, RDR_L = OTA["XRDR"]["w"], OTA["XRDR"]["l"]
PRESET = sorted((name for name in OTA if name.startswith("XRR")), key=lambda name: int(name[3:]))
PRESET_W, PRESET_L = OTA[PRESET[0]]["w"], OTA[PRESET[0]]["l"]
CC_W, CC_L = OTA["XCC"]["w"], OTA["XCC"]["l"]
CGL_W, CGL_L = OTA["XCGL"]["w"], OTA["XCGL"]["l"]

# load and output mirror units of two fingers, mirror-symmetric about the centre, the output units in the middle
MIRROR_PATTERN = "ABABabbaBABA"
MIRROR_UNITS = {"A": ("pa", "pa"), "B": ("pb", "pb"), "a": ("OUT", "pa"), "b": ("nc", "pb")}

# track, riser and ring geometry
TRACK_W = 0.5
SUPPLY_W = 1.5
TRACK_GAP = 0.3
RISER_W = 0.5
RISER_PITCH = 0.8
RING_W = 0.41
RING_GAP = 0.6
ISLAND_GAP = 1.0
DUMMY_GAP = 0.3
BAR_TOP = 0.5
EDGE_X = 5.0
HVI_CLEARANCE = 1.6
WELL_CLEARANCE = 3.0

# OUT sees only about 140 fF at the schematic's GBW, and the mirror nodes set the next poles, so their tracks
# and risers keep this extra distance from others
QUIET = ("OUT", "nc", "pa", "pb")
QUIET_GAP = 1.0

# resistor columns and MIM placement
RES_PITCH = 1.4
RZ_COLUMN = 1.8
PRESET_PITCH = 1.2
RES_BOTTOM = 2.6
MIM_GAP = 4.0

RING = "ring"
SUPPLIES = ("VSS", "VDD")
PORTS = ("INP", "INN", "NBIAS", "ENB_INT")
ARRIVALS = ("OUT", "zc", "gl", "vx", "rep", "mxs", "reps")


def island(kind, device, sd_nets, gate_nets, size=None):
    finger_w, length, _ = size or finger(device)
    return {"kind": kind, "w": finger_w, "l": length, "sd": sd_nets, "gates": gate_nets}


def mirror_island():
    counts = {unit: MIRROR_PATTERN.count(unit) * 2 for unit in MIRROR_UNITS}
    if (counts["A"], counts["B"], counts["a"], counts["b"]) != (LOAD_NF, LOAD_NF, MIRROR_NF, MIRROR_NF):
        sys.exit(f"hoisink_ota: mirror pattern {MIRROR_PATTERN} does not hold the netlist's fingers")
    if (LOAD_W, LOAD_L) != (MIRROR_W, MIRROR_L):
        sys.exit("hoisink_ota: load and output mirror fingers differ in size")
    sd_nets, gate_nets = ["VDD"], [RING]
    for unit in MIRROR_PATTERN:
        drain, gate = MIRROR_UNITS[unit]
        sd_nets += ["VDD", drain]
        gate_nets += [gate, gate]
    return island("pfet_01v8", None, sd_nets + ["VDD", "VDD"], gate_nets + [RING], (LOAD_W, LOAD_L, 1))


def dummy(kind, size, outer):
    """A lone dummy finger, gate tied to its outer side and shorted to the supply so that LVS drops it."""
    supply = "VDD" if kind.startswith("p") else "VSS"
    return dict(island(kind, None, [supply, supply], [RING], size), dummy=True, outer=outer)


def device_rows():
    """Rows of each ring, bottom first; each row is a list of islands on one baseline."""
    if PAIR_NF != 2:
        sys.exit("hoisink_ota: the cross-coupled quad needs two fingers in each input device")
    pair = (PAIR_W, PAIR_L, 1)
    nbias = (NBIAS_W, NBIAS_L, 1)
    lower = (LOWER_W, LOWER_L, 1)

    # input quad, XIP and XIN crossed between the rows
    quad_low = [dummy("nfet_01v8", pair, "left"),
                island("nfet_01v8", None, ["pa", "tail", "pb"], ["INP", "INN"], pair),
                dummy("nfet_01v8", pair, "right")]
    quad_high = [dummy("nfet_01v8", pair, "left"),
                 island("nfet_01v8", None, ["pb", "tail", "pa"], ["INN", "INP"], pair),
                 dummy("nfet_01v8", pair, "right")]

    # NBIAS mirrors: XNG, XT1, XT2, XEC1, XEC2, XNF
    mirrors = [dummy("nfet_01v8", nbias, "left"),
               island("nfet_01v8", None, ["gl", "VSS", "tail", "VSS", "ec", "VSS", "fc"], ["NBIAS"] * 6, nbias),
               dummy("nfet_01v8", nbias, "right")]

    # clamp switches, XNC and XNO, and the OUT switches, every OUT drain near the right end
    switches = [island("nfet_01v8", "XMXS", ["hx", "mx"], ["enl"]),
                island("nfet_01v8", "XFCD", ["fc", "VSS"], ["ENB_INT"]),
                island("nfet_01v8", "XIVN", ["enl", "VSS"], ["ENB_INT"]),
                dummy("nfet_01v8", lower, "left"),
                island("nfet_01v8", None, ["nc", "VSS", "OUT"], ["nc", "nc"], lower),
                dummy("nfet_01v8", lower, "right"),
                island("nfet_01v8", "XMC", ["OUT", "ec"], ["fc"]),
                island("nfet_01v8", "XSN", ["OUT", "rep"], ["ENB_INT"])]

    # thick replicas, XMX nearest the risers, their gates level so that the OUT gate lead stays short
    replicas = [island("nfet_g5v0d10v5", "XML", ["hl", "VSS"], ["zc"]),
                island("nfet_g5v0d10v5", "XRD1", ["rep", "reps"], ["rep"]),
                island("nfet_g5v0d10v5", "XMX", ["mx", "mxs"], ["OUT"])]
    replicas = [dict(item, top=True) for item in replicas]

    # loads and output mirrors, with the preset switch XSP beside them on OUT
    loads = [mirror_island(), island("pfet_01v8", "XSP", ["OUT", "rep"], ["enl"])]

    # clamp and sleep pMOS: XPX and XPF, XPG, XPL, XMU, XSX, XIVP, XHXU
    upper = [island("pfet_01v8", None, ["hx", "VDD", "fc"], ["hx", "hx"], (TRIP_W, TRIP_L, 1)),
             island("pfet_01v8", None, ["vx", "gl", "vx", "gl", "vx"], ["hl"] * PULL_NF, (PULL_W, PULL_L, 1)),
             island("pfet_01v8", "XPL", ["hl", "vx"], ["hl"]),
             island("pfet_01v8", "XMU", ["zc", "vx"], ["gl"]),
             island("pfet_01v8", "XSX", ["vx", "VDD"], ["ENB_INT"]),
             island("pfet_01v8", "XIVP", ["enl", "VDD"], ["ENB_INT"]),
             island("pfet_01v8", "XHXU", ["hx", "VDD"], ["enl"])]
    return [quad_low, quad_high, mirrors, switches], [replicas], [loads, upper]


def gap_after(row, index):
    return spacing_after(row, index, DUMMY_GAP, ISLAND_GAP)


def ring_width(rows):
    return 2 * (RING_W + RING_GAP) + max(row_length(row, gap_after) for row in rows)


def draw_ring(cell, wiring, rows, x0, y0, kind, thick):
    """Rows stacked in one tap ring whose lower left corner is (x0, y0); returns the ring and row records."""
    width = ring_width(rows)
    y = y0 + RING_W + 0.4
    records = []
    for index, row in enumerate(rows):
        records.append(draw_row(cell, wiring, row, x0 + RING_W + RING_GAP, y, gap_after, RING, BAR_TOP))
        y = records[-1]["top"] + 0.6

        # add a tap across an n-well between its rows, which keeps every p-diffusion within 15 um of one
        if kind == "n" and index + 1 < len(rows):
            row_tap(cell, x0, y, width, RING_W, kind)
            y += RING_W + 0.6
    box = (x0, y0, x0 + width, y - 0.2 + RING_W)
    tap_ring(cell, *box, kind, thick=thick, width=RING_W)
    return box, records


def preset_chain(cell, x0, y0):
    """The preset string in columns from x0, RR9 nearest the devices; returns its free heads (rep, VHI)."""
    heads = {}
    for index, name in enumerate(reversed(PRESET)):
        heads[name] = res_high_po(cell, x0 + index * PRESET_PITCH, y0, PRESET_W, PRESET_L)

    # join neighbouring heads, alternating between the ends
    for index in range(len(PRESET) - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[PRESET[index + 1]][end], heads[PRESET[index]][end]
        rect(cell, "met1", left[0], left[1], right[2], right[3])
    return heads[PRESET[-1]][0], heads[PRESET[0]][0]


def draw_ota(library):
    cell = gdstk.Cell("hoisink_ota")
    wiring = Tracks(cell, SUPPLIES, QUIET, QUIET_GAP, TRACK_W, SUPPLY_W, TRACK_GAP, RISER_W, RISER_PITCH)
    thin_n, thick_n, thin_p = device_rows()
    right = EDGE_X + max(ring_width(rows) for rows in (thin_n, thick_n, thin_p))

    # place the thin nMOS ring with the input quad at the bottom, away from the MIMs and resistors
    n_box, n_rows = draw_ring(cell, wiring, thin_n, right - ring_width(thin_n), RES_BOTTOM + 3.0, "p", False)

    # place the thick replicas in their own ring, clear of the thin ring
    t_box, t_rows = draw_ring(cell, wiring, thick_n, right - ring_width(thick_n), n_box[3] + HVI_CLEARANCE, "p",
                              True)

    # place the pMOS rows in one n-well
    p_box, p_rows = draw_ring(cell, wiring, thin_p, right - ring_width(thin_p), t_box[3] + WELL_CLEARANCE, "n",
                              False)
    device_x1 = right + 0.33
    device_y1 = p_box[3] + 0.18

    # give every shared net a riser beside the rings, OUT nearest, with a column for Rz next to it
    hole_x0, riser_x1 = wiring.assign_risers(device_x1 + 1.5, ARRIVALS, QUIET, RZ_COLUMN)
    rz_x = hole_x0 - TRACK_GAP + RZ_COLUMN / 2

    # pick arrival heights clear of every channel: beside the thick row and below the rings
    replica_y = t_rows[0]["baseline"]
    mxs_y, reps_y, out_y = replica_y + 1.0, replica_y + 2.2, replica_y + 6.0
    rep_y = RES_BOTTOM + 3.0
    gl_y, vx_y = device_y1 + 2.5, device_y1 + 3.5

    # place Rz under the tracks with its foot at the OUT arrival, and the two degenerations past the risers
    rz_low, rz_high = res_high_po(cell, rz_x, out_y + 1.04, RZ_W, RZ_L)
    mxr_x, rdr_x = riser_x1 + 1.5, riser_x1 + 1.5 + RES_PITCH
    body_y = RES_BOTTOM + 1.04
    mxr_low, mxr_high = res_high_po(cell, mxr_x, body_y, MXR_W, MXR_L)
    rdr_low, rdr_high = res_high_po(cell, rdr_x, body_y, RDR_W, RDR_L)
    rect(cell, "rpm", mxr_x - 0.8, body_y - 2.28, rdr_x + 0.8, mxr_high[3] + 0.3)
    rect(cell, "psdm", mxr_x - 0.5, body_y - 2.19, rdr_x + 0.5, mxr_high[3] + 0.2)

    # join OUT at the foot of Rz
    arrive(cell, wiring, "OUT", rz_x, out_y, up=False)
    via_stack(cell, rz_low, "met1", "met2")

    # lift the degeneration heads to met3 and run them to their arrivals
    for net, head, x, y in (("mxs", mxr_high, mxr_x, mxs_y), ("reps", rdr_high, rdr_x, reps_y)):
        box = lift(cell, head, "met3")
        rect(cell, "met3", x - 0.3, min(box[1], y - 0.35), x + 0.3, max(box[3], y + 0.35))
        arrive(cell, wiring, net, x, y)

    # place Cc above the head of Rz and CGL above Cc, flush right
    zc_head = via_stack(cell, rz_high, "met1", "met4")
    zc_y = (rz_high[1] + rz_high[3]) / 2
    cc_x, cc_y = 0.7, rz_high[3] + MIM_GAP
    mim_unit(cell, cc_x, cc_y, CC_W, CC_L)
    cc_centre = (cc_x + CC_W / 2, cc_y + CC_L / 2)
    cgl_x, cgl_y = cc_x + CC_W - CGL_W, cc_y + CC_L + MIM_GAP
    cgl_plate, _ = mim_unit(cell, cgl_x, cgl_y, CGL_W, CGL_L)
    cgl_centre_y = cgl_y + CGL_L / 2

    # join zc at the head of Rz, then on met4 into the foot of the Cc upright arm
    arrive(cell, wiring, "zc", rz_x, zc_y, up=False)
    rect(cell, "met4", cc_centre[0] - 1.0, zc_head[1], zc_head[2], zc_head[3])
    rect(cell, "met4", cc_centre[0] - 1.0, zc_head[1], cc_centre[0] + 1.0, cc_y + 1.0)

    # run gl and vx past Cc, then up on met3 to CGL
    vx_line = cc_x + CC_W + 0.2 + 3.0
    gl_line = vx_line + 1.0
    arrive(cell, wiring, "gl", gl_line, gl_y)
    arrive(cell, wiring, "vx", vx_line, vx_y)
    rect(cell, "met3", vx_line - 0.25, vx_y - 0.35, vx_line + 0.25, cgl_y + 2.0)
    rect(cell, "met3", cgl_plate[2] - 0.1, cgl_y, vx_line + 0.25, cgl_y + 2.0)
    rect(cell, "met3", gl_line - 0.25, gl_y - 0.35, gl_line + 0.25, cgl_centre_y + 0.5)
    via_stack(cell, (gl_line - 0.25, cgl_centre_y - 0.5, gl_line + 0.25, cgl_centre_y + 0.5), "met3", "met4")
    rect(cell, "met4", cgl_x + CGL_W - 0.5, cgl_centre_y - 1.0, gl_line + 0.25, cgl_centre_y + 1.0)

    # place the preset string past Cc, RR9 nearest, and bring its foot to the rep arrival
    preset_x0 = gl_line + 3.0
    rep_head, vhi_head = preset_chain(cell, preset_x0, body_y)
    preset_x1 = preset_x0 + (len(PRESET) - 1) * PRESET_PITCH
    rect(cell, "rpm", preset_x0 - 0.8, body_y - 2.28, preset_x1 + 0.8, body_y + PRESET_L + 2.28)
    box = lift(cell, rep_head, "met3")
    rect(cell, "met3", preset_x0 - 0.3, box[1], preset_x0 + 0.3, rep_y + 0.35)
    arrive(cell, wiring, "rep", preset_x0, rep_y)

    # lift VHI at the foot of RR0
    vhi = lift(cell, vhi_head, "met3")
    label(cell, "VHI", "met3", (vhi[0] + vhi[2]) / 2, (vhi[1] + vhi[3]) / 2)

    # draw the tracks and risers, each riser labelled with its net, which also labels OUT
    wiring.finish(PORTS)

    # drop the degeneration feet onto a VSS trunk
    for head in (mxr_low, rdr_low):
        lift(cell, head, "met4")
    rect(cell, "met4", 0, 0, rdr_x + 0.6, body_y + 1.0)

    # cover the nMOS rings with a VSS sheet and run a strap up the left edge to Cc
    vss = vss_sheet(cell, device_x1, t_box[3] + 1.0, (n_box, t_box), RING_W)
    rect(cell, "met3", 0.5, 0, 3.5, cc_y)
    cuts(cell, "via3", 0.6, 0.1, 3.4, vss[0][3] - 0.1, pitch=0.41)

    # cover the n-well with a VDD sheet
    vdd = vdd_sheet(cell, device_x1, p_box, RING_W)

    # record each supply path from its port to the far end of a row's supply track
    straps = Straps("hoisink_ota")
    paths = [("VSS", "the input quad, lower row", n_rows[0]), ("VSS", "the input quad, upper row", n_rows[1]),
             ("VSS", "the tail and bias mirrors", n_rows[2]), ("VSS", "the switches and XNC, XNO", n_rows[3]),
             ("VSS", "the thick replicas", t_rows[0]), ("VDD", "the loads and output mirrors", p_rows[0]),
             ("VDD", "the clamp and sleep pMOS", p_rows[1])]
    wiring.record_supplies(straps, paths, {"VSS": vss, "VDD": vdd})
    straps.write(FOLDER)
    return cell


CELLS = (draw_ota,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_ota")
