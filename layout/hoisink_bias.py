#!/usr/bin/env python3
# hoisink bias generator layout

import os
import sys

import gdstk

from primitives import (Straps, Tracks, arrive, cuts, draw_row, lift, mim_unit, netlist_sizes, rect, res_high_po,
                        row_length, row_tap, tap_ring, vdd_sheet, via_stack, vss_sheet, write_cells)

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
BIAS = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_bias.spice"), "hoisink_bias")
FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")


def finger(name, fingers=1):
    device = BIAS[name]
    if int(device.get("nf", 1)) != 1:
        sys.exit(f"hoisink_bias: {name} is drawn from single-finger netlist devices only")
    return device["w"] / fingers, device["l"], fingers


def same_size(names, fingers=1):
    sizes = {finger(name, fingers) for name in names}
    if len(sizes) != 1:
        sys.exit(f"hoisink_bias: {', '.join(names)} share a row but differ in size: {sorted(sizes)}")
    return sizes.pop()


# device sizes
MIRROR_FINGERS = 4
MIRROR_W, MIRROR_L, _ = same_size(["XMP1", "XMP2"], MIRROR_FINGERS)
COPY_W, COPY_L, _ = finger("XRP0", 2)
CORE_W, CORE_L, _ = same_size(["XMN1", "XMN2A", "XMN2B", "XMN2C", "XMN2D", "XMD1"])
R1_W, R1_L = BIAS["XR1"]["w"], BIAS["XR1"]["l"]
CR_W, CR_L = BIAS["XCR"]["w"], BIAS["XCR"]["l"]
if (COPY_W, COPY_L) != (MIRROR_W, MIRROR_L):
    sys.exit("hoisink_bias: XRP0 fingers differ from the core mirror fingers")

# core mirror units of two fingers, XMP1 (a) and XMP2 (b) on one centroid
MIRROR_PATTERN = "abba"
MIRROR_UNITS = {"a": ("NBIAS", "pbias"), "b": ("pbias", "pbias")}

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
EDGE_X = 3.0
WELL_CLEARANCE = 3.0

# ready_raw rises on a few uA and sense falls against the detector's pull-up, so their tracks and risers keep
# this extra distance from others and their risers stand nearest the rings
QUIET = ("ready_raw", "sense")
QUIET_GAP = 1.0

# resistor and MIM placement
RES_BOTTOM = 2.6
RES_GAP = 2.0
MIM_GAP = 3.0
LANDING_GAP = 2.0

RING = "ring"
SUPPLIES = ("VSS", "VDD")
PORTS = ("EN", "NBIAS", "EN_INT", "ENB_INT", "READY")
ARRIVALS = ("degen", "ready_raw", "VSS", "VDD")


def island(kind, device, sd_nets, gate_nets, size=None, **extra):
    finger_w, length, _ = size or finger(device)
    return dict({"kind": kind, "w": finger_w, "l": length, "sd": sd_nets, "gates": gate_nets}, **extra)


def mirror_island():
    counts = {unit: MIRROR_PATTERN.count(unit) * 2 for unit in MIRROR_UNITS}
    if counts != {"a": MIRROR_FINGERS, "b": MIRROR_FINGERS}:
        sys.exit(f"hoisink_bias: mirror pattern {MIRROR_PATTERN} does not hold {MIRROR_FINGERS} fingers each")
    sd_nets, gate_nets = ["VDD"], [RING]
    for unit in MIRROR_PATTERN:
        drain, gate = MIRROR_UNITS[unit]
        sd_nets += ["VDD", drain]
        gate_nets += [gate, gate]
    return island("pfet_01v8", None, sd_nets + ["VDD", "VDD"], gate_nets + [RING], (MIRROR_W, MIRROR_L, 1))


def dummy(kind, size, outer):
    """A lone dummy finger, gate tied to its outer side and shorted to the supply so that LVS drops it."""
    supply = "VDD" if kind.startswith("p") else "VSS"
    return island(kind, None, [supply, supply], [RING], size, dummy=True, outer=outer)


def device_rows():
    """Rows of each ring, bottom first; each row is a list of islands on one baseline."""
    core = (CORE_W, CORE_L, 1)

    # XMN2A, XMN2B, XMN1, XMN2C, XMN2D on one centroid, then the detector copy XMD1
    matched = [dummy("nfet_01v8", core, "left"),
               island("nfet_01v8", None, ["degen", "pbias", "degen"], ["NBIAS", "NBIAS"], core, matched=True),
               island("nfet_01v8", "XMN1", ["VSS", "NBIAS"], ["NBIAS"], matched=True),
               island("nfet_01v8", None, ["degen", "pbias", "degen"], ["NBIAS", "NBIAS"], core, matched=True),
               dummy("nfet_01v8", core, "right"),
               island("nfet_01v8", "XMD1", ["sense", "VSS"], ["NBIAS"])]

    # EN buffers, sleep clamp, start-up kick and READY logic
    logic_n = [island("nfet_01v8", "XI1N", ["enb_local", "VSS"], ["EN"]),
               island("nfet_01v8", "XI2N", ["VSS", "en_local"], ["enb_local"]),
               island("nfet_01v8", "XI3N", ["EN_INT", "VSS"], ["enb_local"]),
               island("nfet_01v8", "XI4N", ["VSS", "ENB_INT"], ["en_local"]),
               island("nfet_01v8", "XMC1", ["NBIAS", "VSS"], ["enb_local"]),
               island("nfet_01v8", "XRB2N", ["READY", "VSS"], ["ready_b"]),
               island("nfet_01v8", "XMS2", ["VSS", "kick_tail"], ["en_local"]),
               island("nfet_01v8", "XMS1", ["kick_tail", "pbias"], ["sense"]),
               island("nfet_01v8", "XRB1N", ["VSS", "ready_b"], ["ready_raw"]),
               island("nfet_01v8", "XRN2", ["VSS", "ready_raw"], ["enb_local"]),
               island("nfet_01v8", "XRN1", ["VSS", "ready_raw"], ["sense"])]

    # ready_raw's always-on sink, XRN3 and XRN4 in series
    sink_w, sink_l, _ = same_size(["XRN3", "XRN4"])
    sink = [island("nfet_01v8", None, ["VSS", "ready_sink", "ready_raw"], ["VDD", "VDD"], (sink_w, sink_l, 1))]

    # core pMOS mirror, its copy XRP0 that starves the READY pull-up, the detector pull-up XMD2 and the
    # READY pull-up, with sense and ready_raw nearest the risers
    mirror = [mirror_island(),
              island("pfet_01v8", None, ["ready_top", "VDD", "ready_top"], ["pbias", "pbias"], (COPY_W, COPY_L, 1)),
              island("pfet_01v8", "XMD2", ["VDD", "sense"], ["VSS"]),
              island("pfet_01v8", "XRP1", ["ready_top", "ready_mid"], ["sense"]),
              island("pfet_01v8", "XRP2", ["ready_mid", "ready_raw"], ["enb_local"])]

    # EN buffers, sleep clamp and READY buffer
    logic_p = [island("pfet_01v8", "XI1P", ["enb_local", "VDD"], ["EN"]),
               island("pfet_01v8", "XI2P", ["VDD", "en_local"], ["enb_local"]),
               island("pfet_01v8", "XI3P", ["EN_INT", "VDD"], ["enb_local"]),
               island("pfet_01v8", "XI4P", ["VDD", "ENB_INT"], ["en_local"]),
               island("pfet_01v8", "XMC2", ["pbias", "VDD"], ["en_local"]),
               island("pfet_01v8", "XRB2P", ["READY", "VDD"], ["ready_b"]),
               island("pfet_01v8", "XRB1P", ["VDD", "ready_b"], ["ready_raw"])]
    return [matched, logic_n, sink], [mirror, logic_p]


def gap_after(row, index):
    """Space after an island: matched units and their dummies stand at the diffusion spacing."""
    if index + 1 < len(row):
        left, right = row[index], row[index + 1]
        close = (left.get("dummy") or left.get("matched")) and (right.get("dummy") or right.get("matched"))
        if close and left["w"] == right["w"] and left["l"] == right["l"]:
            return DUMMY_GAP
    return ISLAND_GAP


def ring_width(rows):
    return 2 * (RING_W + RING_GAP) + max(row_length(row, gap_after) for row in rows)


def draw_ring(cell, wiring, rows, x0, y0, kind):
    """Rows stacked in one tap ring whose lower left corner is (x0, y0); returns the ring and row records."""
    width = ring_width(rows)
    y = y0 + RING_W + 0.4
    records = []
    for index, row in enumerate(rows):
        records.append(draw_row(cell, wiring, row, x0 + RING_W + RING_GAP, y, gap_after, RING, BAR_TOP,
                                own_supply=True))
        y = records[-1]["top"] + 0.6

        # add a tap across the ring between its rows, stacked to the supply sheet
        if index + 1 < len(rows):
            row_tap(cell, x0, y, width, RING_W, kind)
            y += RING_W + 0.6
    box = (x0, y0, x0 + width, y - 0.2 + RING_W)
    tap_ring(cell, *box, kind, thick=False, width=RING_W)
    return box, records


def draw_bias(library):
    cell = gdstk.Cell("hoisink_bias")
    # stack each supply track to its sheet only over its own row, since it passes the other risers on met2
    wiring = Tracks(cell, SUPPLIES, QUIET, QUIET_GAP, TRACK_W, SUPPLY_W, TRACK_GAP, RISER_W, RISER_PITCH,
                    row_stack=True)
    n_rows_spec, p_rows_spec = device_rows()
    right = EDGE_X + max(ring_width(rows) for rows in (n_rows_spec, p_rows_spec))

    # place the nMOS ring with the matched core at the bottom, then the pMOS ring in its own n-well
    n_box, n_rows = draw_ring(cell, wiring, n_rows_spec, right - ring_width(n_rows_spec), RES_BOTTOM + 3.0, "p")
    p_box, p_rows = draw_ring(cell, wiring, p_rows_spec, right - ring_width(p_rows_spec), n_box[3] + WELL_CLEARANCE,
                              "n")
    device_x1 = right + 0.18

    # give every shared net a riser beside the rings, the supplies too for the gates tied to them
    _, riser_x1 = wiring.assign_risers(device_x1 + 1.5, ARRIVALS, QUIET, shared_only=True)

    # pick arrival heights beside the device bands, clear of every channel
    degen_y = (n_rows[0]["baseline"] + n_rows[0]["edge"]) / 2
    ready_y = (n_rows[1]["baseline"] + n_rows[1]["edge"]) / 2 + 0.5

    # place XCR next to the risers, its top plate on a met4 lead from the ready_raw landing
    landing_x = riser_x1 + LANDING_GAP
    cr_x = landing_x + MIM_GAP
    cr_y = ready_y - CR_L / 2
    plate, arms = mim_unit(cell, cr_x, cr_y, CR_W, CR_L)
    arrive(cell, wiring, "ready_raw", landing_x, ready_y)
    landing = (landing_x - 0.3, ready_y - 0.35, landing_x + 0.3, ready_y + 0.35)
    via_stack(cell, landing, "met2", "met4")
    rect(cell, "met4", landing[0], ready_y - 0.5, arms[0][0] + 0.5, ready_y + 0.5)

    # place R1 past XCR, its foot on the VSS trunk and its head at degen
    r1_x = plate[2] + RES_GAP
    body_y = RES_BOTTOM + 1.04
    r1_low, r1_high = res_high_po(cell, r1_x, body_y, R1_W, R1_L)
    box = lift(cell, r1_high, "met3")
    rect(cell, "met3", r1_x - 0.3, min(box[1], degen_y - 0.35), r1_x + 0.3, max(box[3], degen_y + 0.35))
    arrive(cell, wiring, "degen", r1_x, degen_y)
    lift(cell, r1_low, "met4")

    # join the bottom plate down to the VSS trunk
    trunk_y1 = body_y + 1.0
    rect(cell, "met3", cr_x, 0.0, cr_x + CR_W, plate[1] + 0.2)
    bottom_via3 = cuts(cell, "via3", cr_x + 0.1, 0.1, cr_x + CR_W - 0.1, trunk_y1 - 0.1, pitch=0.41)
    trunk = rect(cell, "met4", 0, 0, r1_x + 0.6, trunk_y1)

    # draw the tracks and risers, each riser labelled with its net
    wiring.finish(PORTS)

    # cover the nMOS ring with a VSS sheet and the n-well with a VDD sheet
    vss = vss_sheet(cell, device_x1, n_box[3] + 1.0, (n_box,), RING_W)
    vdd = vdd_sheet(cell, device_x1, p_box, RING_W)

    # record each supply path from its port to the far end of a row's supply track
    straps = Straps("hoisink_bias")
    paths = [("VSS", "the matched core", n_rows[0]), ("VSS", "the nMOS logic", n_rows[1]),
             ("VSS", "the READY sink", n_rows[2]), ("VDD", "the core mirror", p_rows[0]),
             ("VDD", "the pMOS logic", p_rows[1])]
    wiring.record_supplies(straps, paths, {"VSS": vss, "VDD": vdd})
    straps.add("VSS to R1 and XCR", [
        ("met4", trunk[2] - vss[1][0], trunk[3] - trunk[1]),
        ("via3", bottom_via3)])
    straps.write(FOLDER)
    return cell


CELLS = (draw_bias,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_bias")
