#!/usr/bin/env python3
# hoisink wake-up assist layout

import os
import sys

import gdstk

from primitives import (Straps, Tracks, arrive, cuts, draw_row, label, lift, mim_unit, netlist_sizes, rect, res_high_po,
                        row_length, row_tap, spacing_after, tap_ring, vdd_sheet, via_stack, vss_sheet, write_cells)

CELLS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
ASSIST = netlist_sizes(os.path.join(CELLS_DIR, "hoisink_assist.spice"), "hoisink_assist")
FOLDER = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")


def finger(name):
    device = ASSIST[name]
    count = int(device.get("nf", 1))
    return device["w"] / count, device["l"], count


def same_size(names):
    sizes = {finger(name)[:2] for name in names}
    if len(sizes) != 1:
        sys.exit(f"hoisink_assist: {', '.join(names)} share an island but differ in size: {sorted(sizes)}")
    return sizes.pop()


# device sizes
PAIR_W, PAIR_L = same_size(["XCA", "XCB"])
LOAD_W, LOAD_L = same_size(["XLA", "XLB"])
TAIL_W, TAIL_L = same_size(["XNC", "XQN", "XCT", "XS2N", "XPN"])
UPPER_W, UPPER_L = same_size(["XQD", "XQC", "XPD", "XPO"])
PULL_W, PULL_L, PULL_NF = finger("XNM")
KEEP_W, KEEP_L = same_size(["XKA", "XKB"])
RD_W, RD_L = same_size(["XRD1", "XRD2"])
RE_W, RE_L = ASSIST["XRE"]["w"], ASSIST["XRE"]["l"]
CD_W, CD_L = ASSIST["XCD"]["w"], ASSIST["XCD"]["l"]
CE_W, CE_L = ASSIST["XCE"]["w"], ASSIST["XCE"]["l"]
EN_PULL_W, EN_PULL_L = same_size(["XHIP", "XFU"])

# pair and load units, mirror-symmetric about the centre
PAIR_PATTERN = "ABBA"
LOAD_PATTERN = "ABBA"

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
HVI_CLEARANCE = 3.2
WELL_CLEARANCE = 3.0

# floor block right of XRE and under XCD: its distance from XRE's centre, the gap between its thick p-tap ring and
# its VLO well, and the height of the VSS band that feeds it from the VSS sheet under the risers' lower ends
FLOOR_GAP = 2.3
FLOOR_WELL_GAP = 2.0
FEED_H = 4.0

# the comparator's mirror nodes keep this extra distance from other tracks, and so does rdel_b, because its
# inverter follows a slow input and its delay grows with the load (39 fF of wiring added 13 ns at ss_cold)
QUIET = ("ca", "cb", "rdel_b")
QUIET_GAP = 0.5

# riser order from the rings outwards: the mirror nodes, ctail, the window's rdel_b and rdel, the comparator's
# output chain, then the other timer nodes, whose slow edges the logic must follow with little delay, the bias
# lines, on_b and READY, and last the nets that reach the floor block
# Two long risers side by side couple by about 0.1 fF/um (out2 beside rdel took 5 fF on each), so the short
# risers of ctail, pns and NBIAS stand between the long ones. The nets of the floor block alone stand outermost,
# so that its tracks stay short, with G2 between the latch's hg and hg_b, and fr beside fd, clear of the nets that
# switch at EN.
RISER_ORDER = ("ca", "cb", "ctail", "rdel_b", "rdel", "pns", "on", "above", "out2", "NBIAS",
               "re", "re_b", "armed", "win_b", "win", "nl", "an", "pref", "qref", "ncmp", "on_b", "READY",
               "floor_b", "hen_b", "floor", "fp", "EN_INT", "hg", "G2", "hg_b", "fd", "fr")

# resistor columns, MIM placement and the VSS trunk under them
RES_PITCH = 2.2
RING_Y = 1.0
MIM_GAP = 2.5
RE_FOOT_Y = 2.6
TRUNK_H = 1.5

RING = "ring"

# The keeper's gates sit under the VSS sheet, so their VDD runs on a narrow track to the left margin and climbs
# there on met3 to the VDD sheet. kk stays on the keeper's own diffusion and takes no track.
TIE_HIGH = "tie_high"
TIE_X = 1.5
LOCAL = ("kk",)
SUPPLIES = ("VSS", "VDD", "VLO")
PORTS = ("G2", "FBA", "VREF", "NBIAS")
ARRIVALS = ("READY", "rdel", "re", "EN_INT")

# nets of the floor block, whose rings are drawn once the risers stand
FLOOR_NETS = ("G2", "fp", "fd", "fr", "hg", "hg_b")


def island(kind, device, sd_nets, gate_nets, size=None):
    finger_w, length = size or finger(device)[:2]
    return {"kind": kind, "w": finger_w, "l": length, "sd": sd_nets, "gates": gate_nets}


def dummy(kind, size, outer):
    """A lone dummy finger, gate tied to its outer side and shorted to the supply so that LVS drops it."""
    supply = "VDD" if kind.startswith("p") else "VSS"
    return dict(island(kind, None, [supply, supply], [RING], size), dummy=True, outer=outer)


def unit_island(kind, pattern, units, source, size, ends):
    """Two-finger units sharing their drain, in pattern order; ends adds an in-line dummy at each end."""
    sd_nets, gate_nets = [source], []
    if ends:
        sd_nets, gate_nets = [source, source], [RING]
    for unit in pattern:
        drain, gate = units[unit]
        sd_nets += [drain, source]
        gate_nets += [gate, gate]
    if ends:
        sd_nets.append(source)
        gate_nets.append(RING)
    return island(kind, None, sd_nets, gate_nets, size)


def pair_island():
    """The input pair with a shared tail between the units, so that each unit's drain is its own strip."""
    fingers = {"A": PAIR_PATTERN.count("A"), "B": PAIR_PATTERN.count("B")}
    if (fingers["A"], fingers["B"]) != (finger("XCA")[2], finger("XCB")[2]):
        sys.exit(f"hoisink_assist: pair pattern {PAIR_PATTERN} does not hold the netlist's fingers")
    drains = {"A": "ca", "B": "cb"}
    gates = {"A": "FBA", "B": "VREF"}
    sd_nets = [drains[PAIR_PATTERN[0]]]
    for index, unit in enumerate(PAIR_PATTERN):
        sd_nets.append("ctail" if index % 2 == 0 else drains[unit])
    return island("nfet_01v8", None, sd_nets, [gates[unit] for unit in PAIR_PATTERN], (PAIR_W, PAIR_L))


def load_island():
    fingers = {unit: LOAD_PATTERN.count(unit) * 2 for unit in "AB"}
    if (fingers["A"], fingers["B"]) != (finger("XLA")[2], finger("XLB")[2]):
        sys.exit(f"hoisink_assist: load pattern {LOAD_PATTERN} does not hold the netlist's fingers")
    units = {"A": ("ca", "ca"), "B": ("cb", "ca")}
    return unit_island("pfet_01v8_lvt", LOAD_PATTERN, units, "VDD", (LOAD_W, LOAD_L), True)


def tail_island():
    """Half of XS2N, XCT and the other half of XS2N on one diffusion, all on ncmp, sources shared."""
    tail_nf, second_nf = finger("XCT")[2], finger("XS2N")[2]
    if second_nf % 2 or tail_nf % 2:
        sys.exit("hoisink_assist: the tail island needs an even XS2N and an even XCT")
    half = second_nf // 2
    end = ["out2" if (half - index) % 2 else "VSS" for index in range(half + 1)]
    sd_nets = end + ["ctail", "VSS"] * (tail_nf // 2) + end[::-1][1:]
    return island("nfet_01v8", None, sd_nets, ["ncmp"] * (tail_nf + second_nf), (TAIL_W, TAIL_L))


def keeper_island():
    """XKB and XKA in series on one diffusion, ctail at the end nearest the risers."""
    return island("nfet_01v8", None, ["VSS", "kk", "ctail"], [TIE_HIGH, TIE_HIGH], (KEEP_W, KEEP_L))


def logic(kind, device, drain, source, gate):
    return island(kind, device, [drain, source], [gate])


def device_rows():
    """Rows of each ring, bottom first; each row is a list of islands on one baseline."""
    pair = (PAIR_W, PAIR_L)
    tail = (TAIL_W, TAIL_L)
    upper = (UPPER_W, UPPER_L)

    # input pair between two lone dummies
    pair_row = [dummy("nfet_01v8", pair, "left"), pair_island(), dummy("nfet_01v8", pair, "right")]

    # comparator bias XQN and XNC, then the tail with the second stage at the riser end
    bias_row = [island("nfet_01v8", None, ["qref", "VSS", "ncmp"], ["NBIAS", "ncmp"], tail),
                tail_island()]

    # pull-down mirror XND and XNM, its reference XPN, and the tail keeper at the riser end
    pull_nets = ["VSS"] + ["an", "VSS"] * (PULL_NF // 2)
    pull_row = [logic("nfet_01v8", "XND", "nl", "VSS", "nl"),
                island("nfet_01v8", None, pull_nets, ["nl"] * PULL_NF, (PULL_W, PULL_L)),
                island("nfet_01v8", None, ["pref", "pns"], ["NBIAS"], (TAIL_W, TAIL_L)),
                keeper_island()]

    # nMOS logic, the rdel_b inverter and its load at the end nearest the risers, the comparator's output
    # inverter and the switch driver just before them
    # The hold gate's inverter and the floor window stand at the far end, so that the timer and window nodes keep
    # their short tracks; only XFGN2, on rdel_b, stands beside XWN2.
    n_logic = [logic("nfet_01v8", "XHIN", "hen_b", "VSS", "EN_INT"),
               island("nfet_01v8", "XFGN1", ["floor_b", "fg"], ["EN_INT"]),
               logic("nfet_01v8", "XFIN", "floor", "VSS", "floor_b"),
               logic("nfet_01v8", "XEP", "pns", "VSS", "READY"),
               logic("nfet_01v8", "XWIN", "win", "VSS", "win_b"),
               logic("nfet_01v8", "XGN1", "on_b", "gn", "win"),
               logic("nfet_01v8", "XGN2", "gn", "VSS", "above"),
               logic("nfet_01v8", "XA1N", "re_b", "VSS", "re"),
               logic("nfet_01v8", "XA2N", "armed", "VSS", "re_b"),
               logic("nfet_01v8", "XWN3", "wm", "VSS", "armed"),
               logic("nfet_01v8", "XWN1", "win_b", "wn", "READY"),
               logic("nfet_01v8", "XO1N", "above", "VSS", "out2"),
               logic("nfet_01v8", "XDN", "on", "VSS", "on_b"),
               logic("nfet_01v8", "XFGN2", "fg", "VSS", "rdel_b"),
               logic("nfet_01v8", "XWN2", "wn", "wm", "rdel_b"),
               logic("nfet_01v8", "XB1N", "rdel_b", "VSS", "rdel")]

    # thick switch
    switch_nf = finger("XNS")[2]
    switch = [island("nfet_g5v0d10v5", "XNS", ["an"] + ["G2", "an"] * (switch_nf // 2), ["on"] * switch_nf)]

    # lvt loads and the second stage pMOS
    second_nf = finger("XS2P")[2]
    load_row = [load_island(),
                island("pfet_01v8_lvt", "XS2P", ["VDD"] + ["out2", "VDD"] * (second_nf // 2), ["cb"] * second_nf)]

    # bias pMOS: XQD and XQC, the floor reference XFS beside them on qref, XPD and XPO
    bias_p = [island("pfet_01v8", None, ["qref", "VDD", "ncmp"], ["qref", "qref"], upper),
              logic("pfet_01v8", "XFS", "fd", "VDD", "qref"),
              island("pfet_01v8", None, ["pref", "VDD", "nl"], ["pref", "pref"], upper)]

    # pMOS logic and the sleep hold XAU, in the order of the nMOS logic below, XFU sharing XHIP's source
    p_logic = [island("pfet_01v8", None, ["hen_b", "VDD", "fp"], ["EN_INT", "EN_INT"], (EN_PULL_W, EN_PULL_L)),
               logic("pfet_01v8", "XFGP1", "floor_b", "VDD", "EN_INT"),
               logic("pfet_01v8", "XFIP", "floor", "VDD", "floor_b"),
               logic("pfet_01v8", "XAU", "an", "VDD", "READY"),
               logic("pfet_01v8", "XWIP", "win", "VDD", "win_b"),
               logic("pfet_01v8", "XGP1", "on_b", "VDD", "win"),
               logic("pfet_01v8", "XGP2", "on_b", "VDD", "above"),
               logic("pfet_01v8", "XA1P", "re_b", "VDD", "re"),
               logic("pfet_01v8", "XA2P", "armed", "VDD", "re_b"),
               logic("pfet_01v8", "XWP3", "win_b", "VDD", "armed"),
               logic("pfet_01v8", "XWP1", "win_b", "VDD", "READY"),
               logic("pfet_01v8", "XO1P", "above", "VDD", "out2"),
               logic("pfet_01v8", "XDP", "on", "VDD", "on_b"),
               logic("pfet_01v8", "XFGP2", "floor_b", "VDD", "rdel_b"),
               logic("pfet_01v8", "XWP2", "win_b", "VDD", "rdel_b"),
               logic("pfet_01v8", "XB1P", "rdel_b", "VDD", "rdel")]
    return [pull_row, bias_row, pair_row, n_logic], [switch], [p_logic, load_row, bias_p]


def floor_rows():
    """The floor block's rings, bottom first, a row each: the floor mirror, the thick switches and the VLO well."""
    # replica mirror XFN and XFD on fr, then XFM and the floor pull-down XFP on fd
    floor_nf = finger("XFP")[2]
    mirror = [logic("nfet_01v8", "XFN", "fr", "VSS", "fr"),
              logic("nfet_01v8", "XFD", "fd", "VSS", "fr"),
              logic("nfet_01v8", "XFM", "fd", "VSS", "fd"),
              island("nfet_01v8", "XFP", ["VSS"] + ["fp", "VSS"] * (floor_nf // 2), ["fd"] * floor_nf)]

    # hold gate pull-downs XHN1 and XHN2 either side of the floor switch, and in the well the sleep hold and the
    # replica between XHP1 and XHP2, so that no track of hg runs beside one of hg_b
    switch_nf = finger("XFW")[2]
    switches = [logic("nfet_g5v0d10v5", "XHN1", "hg_b", "VSS", "EN_INT"),
                island("nfet_g5v0d10v5", "XFW", ["fp"] + ["G2", "fp"] * (switch_nf // 2), ["floor"] * switch_nf),
                logic("nfet_g5v0d10v5", "XHN2", "hg", "VSS", "hen_b")]
    replica_nf = finger("XFR")[2]
    well = [logic("pfet_g5v0d10v5", "XHP1", "hg_b", "VLO", "hg"),
            logic("pfet_g5v0d10v5", "XHS", "G2", "VLO", "hg"),
            island("pfet_g5v0d10v5", "XFR", ["VLO"] + ["fr", "VLO"] * (replica_nf // 2), ["G2"] * replica_nf),
            logic("pfet_g5v0d10v5", "XHP2", "hg", "VLO", "hg_b")]
    return [mirror], [switches], [well]


def gap_after(row, index):
    return spacing_after(row, index, DUMMY_GAP, ISLAND_GAP)


def ring_width(rows):
    return 2 * (RING_W + RING_GAP) + max(row_length(row, gap_after) for row in rows)


def draw_ring(cell, wiring, rows, x0, y0, kind, thick, risers_left=False):
    """Rows stacked in one tap ring whose lower left corner is (x0, y0); returns the ring, the row records
    and the centres of the tap strips between rows. With risers_left every row starts at the left edge."""
    width = ring_width(rows)
    ported = [any(net in PORTS for item in row for net in item["sd"] + item["gates"]) for row in rows]
    port_rows = [row for row, port in zip(rows, ported) if port]
    y = y0 + RING_W + 0.4
    records, between = [], []
    for index, row in enumerate(rows):
        # start the rows with a port at one edge, where the longest of them ends at the riser side, and end every
        # other row at the riser side, so that a longer row elsewhere in the ring lengthens no riser track
        x = x0 + RING_W + RING_GAP
        if not risers_left:
            x += width - ring_width(port_rows if ported[index] else [row])
        records.append(draw_row(cell, wiring, row, x, y, gap_after, RING, BAR_TOP, LOCAL))
        y = records[-1]["top"] + 0.6

        # add a tap across the ring between its rows, which keeps every diffusion within 15 um of one
        if index + 1 < len(rows):
            row_tap(cell, x0, y, width, RING_W, kind)
            between.append(y + RING_W / 2)
            y += RING_W + 0.6
    box = (x0, y0, x0 + width, y - 0.2 + RING_W)
    tap_ring(cell, *box, kind, thick=thick, width=RING_W)
    return box, records, between


def draw_assist(library):
    cell = gdstk.Cell("hoisink_assist")
    wiring = Tracks(cell, SUPPLIES, QUIET, QUIET_GAP, TRACK_W, SUPPLY_W, TRACK_GAP, RISER_W, RISER_PITCH)
    thin_n, thick_n, thin_p = device_rows()
    right = EDGE_X + max(ring_width(rows) for rows in (thin_n, thick_n, thin_p))

    # place the thin nMOS ring with the logic at the top, next to the pMOS logic
    n_box, n_rows, _ = draw_ring(cell, wiring, thin_n, right - ring_width(thin_n), RING_Y, "p", False)

    # place the thick switch in its own ring, clear of the thin ring
    t_box, t_rows, _ = draw_ring(cell, wiring, thick_n, right - ring_width(thick_n), n_box[3] + HVI_CLEARANCE,
                                 "p", True)

    # place the pMOS rows in one n-well
    p_box, p_rows, _ = draw_ring(cell, wiring, thin_p, right - ring_width(thin_p), t_box[3] + WELL_CLEARANCE, "n",
                                 False)
    device_x1 = right + 0.33

    # give every shared net a riser beside the rings, and each net of the floor block one ahead of its rings
    _, riser_x1 = wiring.assign_risers(device_x1 + 1.5, ARRIVALS + FLOOR_NETS, RISER_ORDER)

    # place the timer resistors, XRD2 nearest the risers, then XRD1, their feet in the gap above the thin ring
    # so that rdel and READY arrive beside the logic rows
    ready_y = n_box[3] + 0.9
    body_y = ready_y + 1.0 + 2.08
    columns = [riser_x1 + 1.5 + index * RES_PITCH for index in range(3)]
    rd2_low, rd2_high = res_high_po(cell, columns[0], body_y, RD_W, RD_L)
    rd1_low, rd1_high = res_high_po(cell, columns[1], body_y, RD_W, RD_L)
    rect(cell, "rpm", columns[0] - 0.8, body_y - 2.28, columns[2] + 0.8, body_y + RD_L + 2.28)
    rect(cell, "psdm", columns[0] - 0.5, body_y - 2.19, columns[2] + 0.5, body_y + RD_L + 2.19)

    # place XRE in the third column, down the empty side of the thin ring, with EN_INT at its foot and its re head
    # level with the gap between the thick and pMOS rings
    re_y = (t_box[3] + p_box[1]) / 2
    re_body_y = max(RE_FOOT_Y, re_y - RE_L)
    re_low, re_high = res_high_po(cell, columns[2], re_body_y, RE_W, RE_L)
    rect(cell, "rpm", columns[2] - 0.8, re_body_y - 2.28, columns[2] + 0.8, re_body_y + RE_L + 2.28)
    rect(cell, "psdm", columns[2] - 0.5, re_body_y - 2.19, columns[2] + 0.5, re_body_y + RE_L + 2.19)

    # join rd1 at the top
    rect(cell, "met1", rd2_high[0], rd2_high[1], rd1_high[2], rd2_high[3])

    # bring READY up from below the heads into the foot of XRD1
    box = lift(cell, rd1_low, "met3")
    rect(cell, "met3", box[0], ready_y - 0.35, box[2], box[3])
    arrive(cell, wiring, "READY", columns[1], ready_y)

    # join rdel at the foot of XRD2
    rdel_head = lift(cell, rd2_low, "met4")
    rdel_y = (rd2_low[1] + rd2_low[3]) / 2
    arrive(cell, wiring, "rdel", columns[0], rdel_y)

    # bring re from the head of XRE to the gap between the thick and pMOS rings on met2, which joins the head's
    # own met2 without a second via2 beside its stack
    re_head = lift(cell, re_high, "met4")
    re_riser = wiring.reach("re", re_y)
    rect(cell, "met2", re_riser - 0.3, re_y - 0.25, columns[2] + 0.3, re_y + 0.25)
    cuts(cell, "via2", re_riser - 0.1, re_y - 0.1, re_riser + 0.1, re_y + 0.1)
    rect(cell, "met2", re_head[0], min(re_head[1], re_y - 0.25), re_head[2], max(re_head[3], re_y + 0.25))

    # label EN_INT on the foot of XRE and join its riser there
    en_foot = lift(cell, re_low, "met3")
    en_y = (en_foot[1] + en_foot[3]) / 2
    label(cell, "EN_INT", "met3", columns[2], en_y)
    arrive(cell, wiring, "EN_INT", columns[2], en_y, up=False)

    # place XCD beside the resistors and XCE above it
    cd_x, cd_y = columns[2] + 1.5 + MIM_GAP, body_y + 0.5
    cd_plate, _ = mim_unit(cell, cd_x, cd_y, CD_W, CD_L)
    ce_lead_y = cd_y + CD_L + 0.6
    ce_x, ce_y = cd_x + CD_W - CE_W, ce_lead_y + 2.0
    ce_plate, _ = mim_unit(cell, ce_x, ce_y, CE_W, CE_L)

    # run rdel on met4 under XCD and up into its upright arm
    cd_centre = cd_x + CD_W / 2
    rect(cell, "met4", rdel_head[0], rdel_head[1], cd_centre + 1.0, rdel_head[3])
    rect(cell, "met4", cd_centre - 1.0, rdel_head[1], cd_centre + 1.0, cd_y + 1.0)

    # run re on met4 up the XRE column, over XCD and up into the XCE arm
    ce_centre = ce_x + CE_W / 2
    rect(cell, "met4", re_head[0], re_head[1], re_head[2], ce_lead_y + 1.0)
    rect(cell, "met4", re_head[0], ce_lead_y, ce_centre + 1.0, ce_lead_y + 1.0)
    rect(cell, "met4", ce_centre - 1.0, ce_lead_y, ce_centre + 1.0, ce_y + 1.0)

    # place the floor block right of XRE and under XCD, the floor mirror lowest and the VLO well on top, every row
    # starting at the side of its risers
    mirror, switches, well = floor_rows()
    floor_x0 = columns[2] + FLOOR_GAP
    f_box, f_rows, _ = draw_ring(cell, wiring, mirror, floor_x0, RING_Y, "p", False, risers_left=True)
    s_box, s_rows, _ = draw_ring(cell, wiring, switches, floor_x0, f_box[3] + HVI_CLEARANCE, "p", True,
                                 risers_left=True)
    w_box, w_rows, _ = draw_ring(cell, wiring, well, floor_x0, s_box[3] + FLOOR_WELL_GAP, "n", True,
                                 risers_left=True)
    if w_box[3] + 0.5 + 0.3 > min(rdel_head[1], cd_y - 0.2):
        sys.exit(f"hoisink_assist: the floor block reaches {w_box[3]:.2f} um, into XCD or the rdel lead")

    # join both bottom plates down the right side onto the VSS trunk
    plate_x0 = cd_plate[2] - 2.0
    rect(cell, "met3", plate_x0, cd_plate[3] - 0.1, cd_plate[2], ce_plate[1] + 0.1)
    rect(cell, "met3", plate_x0, 0, cd_plate[2], cd_plate[1] + 0.1)
    rect(cell, "met4", 0, 0, cd_plate[2], TRUNK_H)
    cuts(cell, "via3", plate_x0 + 0.1, 0.1, cd_plate[2] - 0.1, TRUNK_H - 0.1, pitch=0.41)

    # run the keeper's gate track out to the left margin
    ties = [track for track in wiring.tracks if track["net"] == TIE_HIGH]
    for track in ties:
        track["xs"].append(TIE_X)

    # draw the tracks and risers, each riser labelled with its net, which also labels READY
    wiring.finish(PORTS)

    # cover the nMOS rings with a VSS sheet
    vss = vss_sheet(cell, device_x1, t_box[3] + 1.0, (n_box, t_box), RING_W)

    # cover the n-well with a VDD sheet
    vdd = vdd_sheet(cell, device_x1, p_box, RING_W)

    # cover the floor block's p-tap rings with a VSS sheet, fed from the VSS sheet along a band under the risers
    floor_x1 = max(f_box[2], s_box[2])
    rect(cell, "met4", device_x1, 0, floor_x0, FEED_H)
    floor_vss = rect(cell, "met4", floor_x0, 0, floor_x1, s_box[3] + 0.5)
    for box in (f_box, s_box):
        via_stack(cell, (box[0], box[1], box[2], box[1] + RING_W), "met1", "met4")

    # cover the VLO well with a VLO sheet, joined to its top edge, and label the port on it
    vlo_sheet = rect(cell, "met4", w_box[0], w_box[1] - 0.5, w_box[2], w_box[3] + 0.5)
    via_stack(cell, (w_box[0], w_box[3] - RING_W, w_box[2], w_box[3]), "met1", "met4")
    vlo_port = (w_box[0] + 1.0, (vlo_sheet[1] + vlo_sheet[3]) / 2)
    label(cell, "VLO", "met4", *vlo_port)

    # climb from the keeper's gate track to the VDD sheet on met3
    tie_top = p_box[1] + 1.0
    for track in ties:
        middle = (track["y0"] + track["y1"]) / 2
        cuts(cell, "via2", TIE_X - 0.1, middle - 0.1, TIE_X + 0.1, middle + 0.1)
        rect(cell, "met3", TIE_X - 0.25, middle - 0.35, TIE_X + 0.25, tie_top + 0.35)
        cuts(cell, "via3", TIE_X - 0.1, tie_top - 0.1, TIE_X + 0.1, tie_top + 0.1)

    # record each supply path from its port to the far end of a row's supply track
    straps = Straps("hoisink_assist")
    paths = [("VSS", "the pull-down mirror and keeper", n_rows[0]),
             ("VSS", "the comparator bias and tail", n_rows[1]),
             ("VSS", "the input pair dummies", n_rows[2]), ("VSS", "the nMOS logic", n_rows[3]),
             ("VDD", "the pMOS logic", p_rows[0]), ("VDD", "the lvt loads and second stage", p_rows[1]),
             ("VDD", "the bias pMOS", p_rows[2])]
    wiring.record_supplies(straps, paths, {"VSS": vss, "VDD": vdd})

    # record the floor block's VSS paths from the port along the VSS sheet and the band, then on its own sheet
    floor_paths = [("VSS", "the floor mirror", f_rows[0]), ("VSS", "the hold pull-downs and floor switch", s_rows[0])]
    sheet, port = vss
    for net, name, _ in floor_paths:
        straps.add(f"{net} to {name}", [("met4", device_x1 - port[0], sheet[3] - sheet[1]),
                                        ("met4", floor_x0 - device_x1, FEED_H)])
    wiring.record_supplies(straps, floor_paths, {"VSS": (floor_vss, (floor_x0, FEED_H / 2))})
    wiring.record_supplies(straps, [("VLO", "the sleep hold and replica", w_rows[0])], {"VLO": (vlo_sheet, vlo_port)})
    straps.write(FOLDER)
    return cell


CELLS = (draw_assist,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_assist")
