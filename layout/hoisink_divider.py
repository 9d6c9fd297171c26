#!/usr/bin/env python3
# hoisink divider layout

import os
import sys

import gdstk

from primitives import (CUT, CUT_ABOVE, STACK, Straps, cuts, label, mim_unit, mos_row, netlist_sizes, rect,
                        res_high_po, snap, tap_ring, write_cells)

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
DIVIDER = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_divider.spice"), "hoisink_divider")
FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")


def units_of(prefix):
    return sorted(name for name in DIVIDER if name.startswith(prefix + "_"))


# feedback divider sizes
R1_COUNT = len(units_of("XR1"))
R2_COUNT = len(units_of("XR2"))
UNIT_W = DIVIDER["XR1_1"]["w"]
UNIT_L = DIVIDER["XR1_1"]["l"]
CFF_W = DIVIDER["XCFF"]["w"]
CFF_L = DIVIDER["XCFF"]["l"]

# sleep path and standing source sizes
R3_COUNT = len(units_of("XR3"))
R3_W = DIVIDER["XR3_1"]["w"]
R3_L = DIVIDER["XR3_1"]["l"]
RST_W = DIVIDER["XRST"]["w"]
RST_L = DIVIDER["XRST"]["l"]
RPU_COUNT = len(units_of("XRPU"))
RPU_W = DIVIDER["XRPU_1"]["w"]
RPU_L = DIVIDER["XRPU_1"]["l"]
MSW_W = DIVIDER["XMSW"]["w"]
MSW_L = DIVIDER["XMSW"]["l"]
MSW_NF = int(DIVIDER["XMSW"]["nf"])
MPD_W = DIVIDER["XMPD"]["w"]
MPD_L = DIVIDER["XMPD"]["l"]

# assist sense sizes
MSA_W = DIVIDER["XMSA"]["w"]
MSA_L = DIVIDER["XMSA"]["l"]
MPA_W = DIVIDER["XMPA"]["w"]
MPA_L = DIVIDER["XMPA"]["l"]
RPA_COUNT = len(units_of("XRPA"))
RPA_W = DIVIDER["XRPA_1"]["w"]
RPA_L = DIVIDER["XRPA_1"]["l"]
RA_COUNT = len(units_of("XRA"))
RB_COUNT = len(units_of("XRB"))
SENSE_W = DIVIDER["XRA_1"]["w"]
RA_L = DIVIDER["XRA_1"]["l"]
RB_L = DIVIDER["XRB_1"]["l"]
CFA_W = DIVIDER["XCFA"]["w"]
CFA_L = DIVIDER["XCFA"]["l"]
CFL_W = DIVIDER["XCFL"]["w"]
CFL_L = DIVIDER["XCFL"]["l"]

# interleave of R1 and R2, each order starting at its upper end
DIVIDER_PATTERN = "R1 R1 R2 R1 R2 R1 R2 R1 R2 R1 R1".split()
R1_ORDER = [0, 1, 3, 5, 7, 9, 10]
R2_ORDER = [8, 6, 4, 2]

# RB cannot sit symmetric in 14 slots (5 is odd), so its centroid stands 0.16 slot off RA's
RB_SLOTS = [0, 3, 6, 10, 13]
RA_ORDER = [1, 2, 4, 5, 7, 8, 9, 11, 12]
RB_ORDER = [13, 10, 6, 3, 0]

# rails and pitch
PITCH = 2.2
HEAD = 2.08
VSS_HEIGHT = 10.0
VLO_HEIGHT = 10.0
VHI_WIDTH = 8.0
PAD = 2.4

# pull-up groups, their VHI feeds, the two gate spines and the sa lane
GROUP_GAP = 2 * PITCH
FEED_DROP = 4.0
FEED_WIDTH = 6.0
SPINE = 1.0
SPINE_GAP = 1.0
LANE = 0.6

# capm to capm space on a shared bottom plate, as in the decap array
MIM_GAP = 2.0

# ring rules, as in the stage
RING_W = 0.41
RING_GAP = 0.6
BAR_REACH = 0.56

# track offsets beyond the heads, near on met2 and far on met3
NEAR = (0.6, 1.4)
FAR = (1.9, 2.9)

assert DIVIDER_PATTERN.count("R1") == R1_COUNT and DIVIDER_PATTERN.count("R2") == R2_COUNT
assert sorted(R1_ORDER) == [i for i, name in enumerate(DIVIDER_PATTERN) if name == "R1"]
assert sorted(R2_ORDER) == [i for i, name in enumerate(DIVIDER_PATTERN) if name == "R2"]
assert len(RB_SLOTS) == RB_COUNT and sorted(RA_ORDER + RB_ORDER) == list(range(RA_COUNT + RB_COUNT))


def other(side):
    return "low" if side == "high" else "high"


def stack(cell, box, bottom, top):
    """Metals from bottom to top over box with cut arrays between them; returns the cuts of each level."""
    x0, y0, x1, y1 = box
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers:
        rect(cell, layer, x0, y0, x1, y1)
    counts = {}
    for lower in layers[:-1]:
        cut = CUT_ABOVE[lower]
        size, space, below, above = CUT[cut]
        enclosure = max(below, above)
        # one grid step over the minimum pitch, so that snapping never closes a space
        counts[cut] = cuts(cell, cut, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure,
                           pitch=size + space + 0.01)
    return counts


def resistor_row(cell, x_first, y, w, lengths):
    """Vertical units at PITCH from x_first, bodies from y up; returns each unit's centre and head boxes."""
    units = []
    for index, length in enumerate(lengths):
        x = x_first + index * PITCH
        low, high = res_high_po(cell, x, y, w, length)
        units.append({"x": x, "low": low, "high": high})
    return units


def direct_link(cell, units, a, b, side):
    left, right = sorted((units[a][side], units[b][side]), key=lambda box: box[0])
    rect(cell, "met1", left[0], max(left[1], right[1]), right[2], min(left[3], right[3]))


def track_link(cell, units, a, b, side, track):
    layer, t0, t1 = track
    heads = [units[a][side], units[b][side]]
    for head in heads:
        riser = (head[0], head[1], head[2], t1) if side == "high" else (head[0], t0, head[2], head[3])
        rect(cell, "met1", *riser)
        stack(cell, (head[0], t0, head[2], t1), "met1", layer)
    rect(cell, layer, min(head[0] for head in heads), t0, max(head[2] for head in heads), t1)


def wire_chain(cell, units, order, start, tracks):
    """Join units in series along order, starting at the start side of the first; returns the free side of the last."""
    side = other(start)
    for a, b in zip(order, order[1:]):
        if abs(a - b) == 1:
            direct_link(cell, units, a, b, side)
        else:
            track_link(cell, units, a, b, side, tracks[side])
        side = other(side)
    return side


def tracks_of(units):
    top = max(unit["high"][3] for unit in units)
    bottom = min(unit["low"][1] for unit in units)
    return {"high": {"near": ("met2", top + NEAR[0], top + NEAR[1]), "far": ("met3", top + FAR[0], top + FAR[1])},
            "low": {"near": ("met2", bottom - NEAR[1], bottom - NEAR[0]),
                    "far": ("met3", bottom - FAR[1], bottom - FAR[0])}}


def pick(tracks, name):
    return {side: tracks[side][name] for side in tracks}


def tie_dummy(cell, unit, outward, rail_top):
    # short both heads on the outer side and drop the lower head to the VSS rail
    x = unit["x"]
    low, high = unit["low"], unit["high"]
    rect(cell, "met1", x + outward * 0.2, low[1], x + outward * 0.9, high[3])
    rect(cell, "met1", low[0], rail_top - 0.5, low[2], low[3])


def draw_divider(library):
    cell = gdstk.Cell("hoisink_divider")
    straps = Straps("hoisink_divider")

    # stack the rows on a common height set by the pull-ups, the longest units
    pull_y = VSS_HEIGHT + 1.5 + HEAD
    vlo_y0 = snap(pull_y + max(RPU_L, RPA_L) + HEAD + 2.0)
    vlo_y1 = vlo_y0 + VLO_HEIGHT
    vhi_y0 = VSS_HEIGHT + 2.0

    # place the sense pull-up beside the VHI rail, VHI at its upper left end and SWA at its lower right end
    rpa = resistor_row(cell, VHI_WIDTH + 3.0, pull_y, RPA_W, [RPA_L] * RPA_COUNT)
    wire_chain(cell, rpa, list(range(RPA_COUNT)), "high", None)

    # place the switch pull-up beyond it the same way, SWG at its lower right end
    rpu = resistor_row(cell, rpa[-1]["x"] + GROUP_GAP, pull_y, RPU_W, [RPU_L] * RPU_COUNT)
    wire_chain(cell, rpu, list(range(RPU_COUNT)), "high", None)
    rpu_x1 = rpu[-1]["x"] + RPU_W / 2 + 0.2

    # place the switch column: MPD low with MPA beside it, MSW, then RST with MSA beside its upper end
    column_x0 = rpu_x1 + 2.0
    mpd_ring = [column_x0 + 0.5, VSS_HEIGHT + 5.0]
    mpd = mos_row(cell, "nfet_g5v0d10v5", MPD_W, MPD_L, 1, mpd_ring[0] + RING_W + RING_GAP,
                  mpd_ring[1] + RING_W + RING_GAP, bar="top")
    mpd_ring += [mpd["diff"][2] + RING_GAP + RING_W, mpd["diff"][3] + BAR_REACH + 0.5 + RING_W]
    tap_ring(cell, *mpd_ring, "p", thick=True, width=RING_W)

    # raise MPA so that the MPD drain lead passes under its ring
    mpa_ring = [mpd_ring[2] + 1.2, mpd["diff"][3] + 0.5]
    mpa = mos_row(cell, "nfet_g5v0d10v5", MPA_W, MPA_L, 1, mpa_ring[0] + RING_W + RING_GAP,
                  mpa_ring[1] + RING_W + RING_GAP, bar="top")
    mpa_ring += [mpa["diff"][2] + RING_GAP + RING_W, mpa["diff"][3] + BAR_REACH + 0.5 + RING_W]
    tap_ring(cell, *mpa_ring, "p", thick=True, width=RING_W)

    rst_top = vlo_y0 - 2.5
    rst_y = rst_top - HEAD - RST_L
    rst_x = column_x0 + RST_W / 2 + 0.2 + 0.8
    rst_low, rst_high = res_high_po(cell, rst_x, rst_y, RST_W, RST_L)

    msw_top = rst_y - HEAD - 2.5
    msw_finger = MSW_W / MSW_NF
    msw_height = RING_W + BAR_REACH + 0.5 + msw_finger + 0.13 + 0.5 + RING_W
    msw_ring = [column_x0 + 0.5, msw_top - msw_height]
    msw = mos_row(cell, "pfet_g5v0d10v5", msw_finger, MSW_L, MSW_NF, msw_ring[0] + RING_W + RING_GAP,
                  msw_ring[1] + RING_W + BAR_REACH + 0.5, bar="bottom")
    msw_ring += [msw["diff"][2] + RING_GAP + RING_W, msw_top]
    tap_ring(cell, *msw_ring, "n", thick=True, width=RING_W)

    msa_top = vlo_y0 - 3.5
    msa_height = RING_W + BAR_REACH + 0.5 + MSA_W + 0.13 + 0.5 + RING_W
    msa_ring = [rst_x + RST_W / 2 + 0.2 + 2.0, msa_top - msa_height]
    msa = mos_row(cell, "pfet_g5v0d10v5", MSA_W, MSA_L, 1, msa_ring[0] + RING_W + RING_GAP,
                  msa_ring[1] + RING_W + BAR_REACH + 0.5, bar="bottom")
    msa_ring += [msa["diff"][2] + RING_GAP + RING_W, msa_top]
    tap_ring(cell, *msa_ring, "n", thick=True, width=RING_W)

    # keep the SWA spine on the left so that the SWG leads pass under it on met2
    swa_x0 = max(msa_ring[2], msw_ring[2], mpd_ring[2], mpa_ring[2]) + 0.33 + 1.0
    swa_x1 = swa_x0 + SPINE
    swg_x0 = swa_x1 + SPINE_GAP
    swg_x1 = swg_x0 + SPINE

    # place R3 with VLO at its upper right end and VHI at its lower left end
    r3_y = vlo_y0 - 2.5 - HEAD - R3_L
    r3 = resistor_row(cell, swg_x1 + 2.5, r3_y, R3_W, [R3_L] * R3_COUNT)
    wire_chain(cell, r3, list(reversed(range(R3_COUNT))), "high", None)
    r3_x1 = r3[-1]["x"] + R3_W / 2 + 0.2

    # place the assist row, dummies at both ends, on the lowest tracks above the VSS rail
    sense_lengths = [RB_L if slot in RB_SLOTS else RA_L for slot in range(RA_COUNT + RB_COUNT)]
    sense_y = VSS_HEIGHT + 1.0 + FAR[1] + HEAD
    sense_x = r3_x1 + 3.0
    sense = resistor_row(cell, sense_x, sense_y, SENSE_W, [RB_L] + sense_lengths + [RB_L])
    sense_units = sense[1:-1]
    sense_tracks = tracks_of(sense)
    wire_chain(cell, sense_units, RA_ORDER, "low", pick(sense_tracks, "near"))
    wire_chain(cell, sense_units, RB_ORDER, "high", pick(sense_tracks, "far"))
    direct_link(cell, sense_units, RA_ORDER[-1], RB_ORDER[0], "high")
    tie_dummy(cell, sense[0], -1, VSS_HEIGHT)
    tie_dummy(cell, sense[-1], 1, VSS_HEIGHT)
    sense_x1 = sense[-1]["x"] + SENSE_W / 2 + 0.2

    # place the R1 and R2 row centred between the rails, dummies at both ends
    row_height = UNIT_L + 2 * HEAD + 2 * FAR[1]
    divider_y = snap(VSS_HEIGHT + (vlo_y0 - VSS_HEIGHT - row_height) / 2 + FAR[1] + HEAD)
    divider_x = sense_x1 + 2.0 + 1.0 + UNIT_W / 2 + 0.2
    divider = resistor_row(cell, divider_x, divider_y, UNIT_W, [UNIT_L] * (len(DIVIDER_PATTERN) + 2))
    divider_units = divider[1:-1]
    divider_tracks = tracks_of(divider)
    wire_chain(cell, divider_units, R1_ORDER, "high", pick(divider_tracks, "near"))
    wire_chain(cell, divider_units, R2_ORDER, "low", pick(divider_tracks, "far"))
    track_link(cell, divider_units, R1_ORDER[-1], R2_ORDER[0], "low", divider_tracks["low"]["far"])
    tie_dummy(cell, divider[0], -1, VSS_HEIGHT)
    tie_dummy(cell, divider[-1], 1, VSS_HEIGHT)
    divider_x1 = divider[-1]["x"] + UNIT_W / 2 + 0.2

    # place CFF beside the lower end of R1, its bottom plate on the FB track
    fb_track = divider_tracks["low"]["far"]
    cff_x = divider_x1 + 2.5
    cff_y = fb_track[1] + 0.2
    mim_unit(cell, cff_x, cff_y, CFF_W, CFF_L)
    fb_lead = rect(cell, "met3", divider_units[R1_ORDER[-1]]["low"][0], fb_track[1], cff_x, fb_track[2])
    cell_x1 = cff_x + CFF_W + 0.2 + 2.0

    # draw the rails, VSS with a substrate tap along its upper edge
    rail_x1 = cell_x1
    vss_rail = (0, 0, rail_x1, VSS_HEIGHT)
    vss_cuts = stack(cell, vss_rail, "met1", "met3")
    tap_strip = (1.0, VSS_HEIGHT - 1.6, rail_x1 - 1.0, VSS_HEIGHT - 0.6)
    rect(cell, "tap", *tap_strip)
    rect(cell, "psdm", tap_strip[0] - 0.125, tap_strip[1] - 0.125, tap_strip[2] + 0.125, tap_strip[3] + 0.125)
    rect(cell, "li", *tap_strip)
    cuts(cell, "licon", tap_strip[0] + 0.12, tap_strip[1] + 0.12, tap_strip[2] - 0.12, tap_strip[3] - 0.12, pitch=0.35)
    cuts(cell, "mcon", tap_strip[0] + 0.12, tap_strip[1] + 0.12, tap_strip[2] - 0.12, tap_strip[3] - 0.12, pitch=0.37)
    vhi_rail = (0, vhi_y0, VHI_WIDTH, vlo_y1)
    vlo_rail = (VHI_WIDTH + 2.0, vlo_y0, rail_x1, vlo_y1)
    vhi_cuts = stack(cell, vhi_rail, "met3", "met4")
    stack(cell, vlo_rail, "met3", "met4")
    vss_port = (rail_x1 / 2, VSS_HEIGHT / 2)
    vlo_port = ((vlo_rail[0] + rail_x1) / 2, (vlo_y0 + vlo_y1) / 2)
    vhi_port = (VHI_WIDTH / 2, (vhi_y0 + vlo_y1) / 2)

    def vss_landing(x0, x1):
        """Cuts of the VSS rail under a met1 riser from x0 to x1."""
        share = (x1 - x0) / rail_x1
        return [("via2", max(1, int(vss_cuts["via2"] * share))), ("via1", max(1, int(vss_cuts["via1"] * share)))]

    # join the sense pull-up to the VHI rail through a pad left of its upper head
    head = rpa[0]["high"]
    pad = (VHI_WIDTH - 2.0, head[1], head[2], head[3])
    rect(cell, "met1", *pad)
    counts = stack(cell, (pad[0], pad[1], head[0] - 0.4, pad[3]), "met1", "met3")
    straps.add("VHI to sense pull-up", [("met3", abs(vhi_port[1] - pad[3]), VHI_WIDTH), ("via2", counts["via2"]),
                                        ("via1", counts["via1"]), ("met1", head[0] - VHI_WIDTH, pad[3] - pad[1])])

    # feed the switch pull-up from the rail on a met3 bar over the sense pull-up, landing in the gap between them
    head = rpu[0]["high"]
    landing = (rpa[-1]["high"][2] + 0.5, head[1] - FEED_DROP, head[0] - 0.4, head[3])
    rect(cell, "met1", landing[0], head[1], head[2], head[3])
    counts = stack(cell, landing, "met1", "met3")
    rect(cell, "met3", VHI_WIDTH - 1.0, landing[1], landing[0], landing[3])
    straps.add("VHI to pull-up", [("met3", abs(vhi_port[1] - landing[3]), VHI_WIDTH),
                                  ("met3", landing[0] - VHI_WIDTH, landing[3] - landing[1]),
                                  ("via2", counts["via2"]), ("via1", counts["via1"]),
                                  ("met1", head[0] - landing[0], head[3] - head[1])])

    # take SWG from the lower right head of the switch pull-up to its spine on met2
    head = rpu[-1]["low"]
    pad = rect(cell, "met1", head[0], head[1], head[2] + 1.6, head[3])
    stack(cell, (head[2] + 0.3, head[1], pad[2], head[3]), "met1", "met2")
    rect(cell, "met2", head[2] + 0.3, head[1], swg_x1, head[3])
    stack(cell, (swg_x0, head[1], swg_x1, head[3]), "met2", "met3")
    spine_y0 = head[1]

    # take SWA from the lower right head of the sense pull-up to its spine on met3, over the SWG lead
    head = rpa[-1]["low"]
    pad = rect(cell, "met1", head[0], head[1], head[2] + 1.6, head[3])
    stack(cell, (head[2] + 0.3, head[1], pad[2], head[3]), "met1", "met3")
    rect(cell, "met3", head[2] + 0.3, head[1], swa_x1, head[3])

    # tie each gate-switch pull-down to the VSS rail, its drain to its spine and its gate to the left edge
    def pull_down(name, device, ring, spine_x0, spine_x1):
        source = device["sd"][0]
        rect(cell, "met1", ring[0], ring[1], source + 0.145, device["diff"][1] + 0.1)
        rect(cell, "met1", ring[0], VSS_HEIGHT - 0.5, ring[2], ring[1] + RING_W)
        straps.add(f"VSS to {name} source", [("met3", abs(vss_port[0] - ring[0]), VSS_HEIGHT)]
                   + vss_landing(ring[0], ring[2])
                   + [("met1", ring[1] - VSS_HEIGHT + RING_W, ring[2] - ring[0]),
                      ("met1", device["diff"][1] - ring[1], source + 0.145 - ring[0])])
        drain = device["sd"][1]
        drain_y = (device["diff"][1], device["diff"][3] - 0.4)
        rect(cell, "met2", drain - 0.2, drain_y[0], spine_x1, drain_y[1])
        cuts(cell, "via1", drain - 0.075, drain_y[0] + 0.1, drain + 0.075, drain_y[1] - 0.1)
        stack(cell, (spine_x0, drain_y[0], spine_x1, drain_y[1]), "met2", "met3")
        bar = device["bars"][0]
        stack(cell, bar, "met1", "met2")
        return rect(cell, "met2", 0, bar[1], bar[2], bar[3])

    # MPD pulls SWG down from READY, MPA pulls SWA down from EN_INT above it
    ready = pull_down("MPD", mpd, mpd_ring, swg_x0, swg_x1)
    enable = pull_down("MPA", mpa, mpa_ring, swa_x0, swa_x1)

    # join the MSW sources to VHI through a met2 comb fed from the rail on met3
    left, drain, right = msw["sd"]
    diff = msw["diff"]
    for centre in (left, right):
        rect(cell, "met1", centre - 0.145, diff[3] - 0.2, centre + 0.145, msw_top - 0.2)
        cuts(cell, "via1", centre - 0.075, diff[1] + 0.1, centre + 0.075, diff[3] - 0.1)
    rect(cell, "met2", left - 0.9, diff[1], left + 0.2, msw_top)
    rect(cell, "met2", right - 0.2, diff[1], right + 0.9, msw_top)
    comb = rect(cell, "met2", msw_ring[0] - 3.0, msw_top - RING_W, msw_ring[2], msw_top + 0.6)
    cuts(cell, "via1", msw_ring[0] + 0.2, msw_top - RING_W + 0.085, msw_ring[2] - 0.2, msw_top - 0.085)
    feed = (msw_ring[0] - 3.0, msw_top - 2.0, msw_ring[0] + 1.0, comb[3])
    counts = stack(cell, feed, "met2", "met3")
    rect(cell, "met3", VHI_WIDTH - 1.0, feed[1], feed[2], feed[3])
    rect(cell, "met3", VHI_WIDTH - 1.0, feed[3] - FEED_WIDTH, feed[0], feed[3])
    strip_cuts = 2 * int((diff[3] - diff[1] - 0.2 - 0.15) / 0.32 + 1)
    straps.add("VHI to MSW source", [("met3", abs(vhi_port[1] - feed[3]), VHI_WIDTH),
                                     ("met3", feed[0] - VHI_WIDTH, FEED_WIDTH), ("via2", counts["via2"]),
                                     ("met2", msw_finger / 3, 2 * 1.1), ("via1", strip_cuts)])

    # lift NS from the MSW drain to the lower head of RST on met3
    stack(cell, (drain - 0.25, diff[1], drain + 0.25, diff[3]), "met2", "met3")
    cuts(cell, "via1", drain - 0.075, diff[1] + 0.1, drain + 0.075, diff[3] - 0.1)
    stack(cell, rst_low, "met1", "met3")
    rect(cell, "met3", drain - 0.3, diff[1] + 0.1, drain + 0.3, rst_low[1] + 0.5)

    # take the MSW gate to the SWG spine, which ends there
    bar = msw["bars"][0]
    gate = (bar[2] - 0.5, bar[1], bar[2], bar[3])
    stack(cell, gate, "met1", "met2")
    rect(cell, "met2", gate[0], gate[1], swg_x1, gate[3])
    stack(cell, (swg_x0, gate[1] - 0.2, swg_x1, gate[3] + 0.2), "met2", "met3")
    rect(cell, "met3", swg_x0, spine_y0, swg_x1, gate[3] + 0.2)

    # join the upper head of RST to the VLO rail
    counts = stack(cell, rst_high, "met1", "met3")
    rect(cell, "met3", rst_high[0], rst_high[1], rst_high[2], vlo_y0)
    straps.add("VLO to XRST", [("met3", abs(vlo_port[0] - rst_x), VLO_HEIGHT),
                               ("met3", vlo_y0 - rst_high[3], rst_high[2] - rst_high[0]),
                               ("via2", counts["via2"]), ("via1", counts["via1"])])

    # tie the MSA source and ring up to the VLO rail
    source, sense_drain = msa["sd"]
    diff = msa["diff"]
    rect(cell, "met1", msa_ring[0], diff[3] - 0.2, source + 0.145, msa_top)
    rect(cell, "met1", msa_ring[0], msa_top - RING_W, msa_ring[2], msa_top + 2.0)
    counts = stack(cell, (msa_ring[0], msa_top + 0.2, msa_ring[2], msa_top + 2.0), "met1", "met3")
    rect(cell, "met3", msa_ring[0], msa_top + 0.2, msa_ring[2], vlo_y0)
    straps.add("VLO to MSA source", [("met3", abs(vlo_port[0] - msa_ring[0]), VLO_HEIGHT),
                                     ("met3", vlo_y0 - msa_top - 2.0, msa_ring[2] - msa_ring[0]),
                                     ("via2", counts["via2"]), ("via1", counts["via1"]),
                                     ("met1", 2.0, msa_ring[2] - msa_ring[0]),
                                     ("met1", msa_top - diff[3], source + 0.145 - msa_ring[0])])

    # take the MSA gate to the SWA spine, which ends there
    bar = msa["bars"][0]
    gate = (bar[2] - 0.5, bar[1], bar[2], bar[3])
    stack(cell, gate, "met1", "met2")
    rect(cell, "met2", gate[0], gate[1], swa_x1, gate[3])
    stack(cell, (swa_x0, gate[1] - 0.2, swa_x1, gate[3] + 0.2), "met2", "met3")
    rect(cell, "met3", swa_x0, spine_y0, swa_x1, gate[3] + 0.2)

    # join the upper right head of R3 to the VLO rail
    head = r3[-1]["high"]
    pad = rect(cell, "met1", head[0], head[1], head[2] + 1.6, head[3])
    counts = stack(cell, pad, "met1", "met3")
    rect(cell, "met3", pad[0], pad[1], pad[2], vlo_y0)
    straps.add("VLO to R3", [("met3", abs(vlo_port[0] - head[0]), VLO_HEIGHT),
                             ("met3", vlo_y0 - pad[3], pad[2] - pad[0]),
                             ("via2", counts["via2"]), ("via1", counts["via1"])])

    # join the lower left head of R3 to the VHI rail on met4, landing on a pad under the first three units
    head = r3[0]["low"]
    neck = rect(cell, "met1", head[0] - 1.6, head[1] - 0.3, head[2], head[3])
    pad = (neck[0], head[1] - 5.3, head[2] + 2 * PITCH, neck[1])
    counts = stack(cell, pad, "met1", "met4")
    rect(cell, "met4", 0, pad[1], pad[2], pad[3])
    rail_share = (pad[3] - pad[1]) / (vhi_rail[3] - vhi_rail[1])
    straps.add("VHI to R3", [("met3+met4", abs(vhi_port[1] - pad[3]), VHI_WIDTH),
                             ("via3", int(vhi_cuts["via3"] * rail_share)),
                             ("met4", pad[0] - VHI_WIDTH, pad[3] - pad[1]), ("via3", counts["via3"]),
                             ("via2", counts["via2"]), ("via1", counts["via1"]),
                             ("met1", (pad[3] - pad[1]) / 2 + 0.3, neck[2] - neck[0])])

    # drop the end of RB to the VSS rail
    head = sense_units[RB_ORDER[-1]]["low"]
    x = sense_units[RB_ORDER[-1]]["x"]
    riser = rect(cell, "met1", x - 0.65, VSS_HEIGHT - 0.5, x + 0.65, head[3])
    straps.add("VSS to RB", [("met3", abs(vss_port[0] - x), VSS_HEIGHT)] + vss_landing(riser[0], riser[2])
               + [("met1", head[1] - VSS_HEIGHT, 1.3)])

    # place CFA over the upper end of the assist row, FBA on its bottom plate
    top_far = sense_tracks["high"]["far"]
    cfa_x = sense_units[RA_ORDER[-1]]["x"] - 0.5
    cfa_y = top_far[2] + 1.34 + 0.5
    mim_unit(cell, cfa_x, cfa_y, CFA_W, CFA_L)
    head = sense_units[RB_ORDER[0]]["high"]
    stack(cell, head, "met1", "met3")
    fba_lead = rect(cell, "met3", head[0], head[1], head[2], cfa_y)

    # place CFL above CFA on the same FBA plate, so that FBA gains no lead
    cfl_x = cfa_x + (CFA_W - CFL_W) / 2
    cfl_y = cfa_y + CFA_L + MIM_GAP
    mim_unit(cell, cfl_x, cfl_y, CFL_W, CFL_L)
    rect(cell, "met3", cfl_x - 0.2, cfa_y + CFA_L, cfl_x + CFL_W + 0.2, cfl_y)

    # join the CFL top plate straight up to the VLO rail
    centre = cfl_x + CFL_W / 2
    rect(cell, "met4", centre - 1.0, cfl_y + CFL_L / 2, centre + 1.0, vlo_y0)

    # run sa on met4 down from the MSA drain and across to the CFA top plate at its middle
    # The lane runs just above the assist row, not along the top of the cell, to keep sa short.
    sa_y = (cfa_y + CFA_L / 2 - LANE / 2, cfa_y + CFA_L / 2 + LANE / 2)
    diff = msa["diff"]
    stack(cell, (sense_drain - 0.25, diff[1] + 0.1, sense_drain + 0.25, diff[3] - 0.1), "met1", "met4")
    rect(cell, "met4", sense_drain - 0.25, sa_y[0], sense_drain + 0.25, diff[3] - 0.1)
    rect(cell, "met4", sense_drain - 0.25, sa_y[0], cfa_x + 1.0, sa_y[1])

    # feed sa into the start of RA
    head = sense_units[RA_ORDER[0]]["low"]
    stack(cell, head, "met1", "met4")
    rect(cell, "met4", head[0], head[1], head[2], sa_y[1])

    # join the upper head of the first R1 unit to the VLO rail
    head = divider_units[R1_ORDER[0]]["high"]
    x = divider_units[R1_ORDER[0]]["x"]
    top = divider_tracks["high"]["far"][2]
    pad = rect(cell, "met1", x - PAD / 2, head[1], x + PAD / 2, top + 3.0)
    counts = stack(cell, (pad[0], top + 0.4, pad[2], pad[3]), "met1", "met3")
    rect(cell, "met3", pad[0], top + 0.4, pad[2], vlo_y0)
    straps.add("VLO to R1", [("met3", abs(vlo_port[0] - x), VLO_HEIGHT), ("met3", vlo_y0 - pad[3], PAD),
                             ("via2", counts["via2"]), ("via1", counts["via1"]),
                             ("met1", top + 0.4 - head[3], PAD)])

    # drop the end of R2 to the VSS rail
    head = divider_units[R2_ORDER[-1]]["low"]
    x = divider_units[R2_ORDER[-1]]["x"]
    bottom = divider_tracks["low"]["far"][1]
    pad = rect(cell, "met1", x - PAD / 2, bottom - 3.0, x + PAD / 2, head[3])
    counts = stack(cell, (pad[0], pad[1], pad[2], bottom - 0.4), "met1", "met3")
    rect(cell, "met3", pad[0], VSS_HEIGHT - 0.5, pad[2], bottom - 0.4)
    straps.add("VSS to R2", [("met3", abs(vss_port[0] - x), VSS_HEIGHT), ("met3", pad[1] - VSS_HEIGHT, PAD),
                             ("via2", counts["via2"]), ("via1", counts["via1"]),
                             ("met1", head[1] - bottom + 0.4, PAD)])

    # join the CFF top plate to the VLO rail
    centre = cff_x + CFF_W / 2
    rect(cell, "met4", centre - 1.0, cff_y + CFF_L / 2, centre + 1.0, vlo_y0)

    # label the ports
    label(cell, "VSS", "met3", *vss_port)
    label(cell, "VLO", "met3", *vlo_port)
    label(cell, "VHI", "met3", *vhi_port)
    label(cell, "READY", "met2", 0.3, (ready[1] + ready[3]) / 2)
    label(cell, "EN_INT", "met2", 0.3, (enable[1] + enable[3]) / 2)
    label(cell, "FB", "met3", (fb_lead[0] + fb_lead[2]) / 2, (fb_lead[1] + fb_lead[3]) / 2)
    label(cell, "FBA", "met3", (fba_lead[0] + fba_lead[2]) / 2, (fba_lead[1] + fba_lead[3]) / 2)

    for path, ohm in straps.paths.items():
        print(f"hoisink_divider: {path} {ohm:.3f} Ohm")
    return cell


CELLS = (draw_divider,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_divider")
