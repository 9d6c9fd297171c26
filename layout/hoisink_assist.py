#!/usr/bin/env python3
# hoisink wake-up assist layout

import os
import sys

import gdstk

from primitives import (MOS, Straps, cuts, label, mim_unit, mos_row, netlist_sizes, rect, res_high_po, tap_ring,
                        via_stack, write_cells)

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

# the comparator's mirror nodes keep this extra distance from other tracks, and so does rdel_b, because its
# inverter follows a slow input and its delay grows with the load (39 fF of wiring added 13 ns at ss_cold)
QUIET = ("ca", "cb", "rdel_b")
QUIET_GAP = 0.5

# riser order from the rings outwards: the mirror nodes, ctail, the window's rdel_b and rdel, the comparator's
# output chain, then the other timer nodes, whose slow edges the logic must follow with little delay
# Two long risers side by side couple by about 0.1 fF/um (out2 beside rdel took 5 fF on each), so the short
# risers of ctail, pns and NBIAS stand between the long ones.
RISER_ORDER = ("ca", "cb", "ctail", "rdel_b", "rdel", "pns", "on", "above", "out2", "NBIAS",
               "re", "re_b", "armed", "win_b", "win")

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
SUPPLIES = ("VSS", "VDD")
PORTS = ("G2", "FBA", "VREF", "NBIAS")
ARRIVALS = ("READY", "rdel", "re")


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
    n_logic = [logic("nfet_01v8", "XEP", "pns", "VSS", "READY"),
               logic("nfet_01v8", "XWIN", "win", "VSS", "win_b"),
               logic("nfet_01v8", "XGN1", "on_b", "gn", "win"),
               logic("nfet_01v8", "XGN2", "gn", "VSS", "above"),
               logic("nfet_01v8", "XA1N", "re_b", "VSS", "re"),
               logic("nfet_01v8", "XA2N", "armed", "VSS", "re_b"),
               logic("nfet_01v8", "XWN3", "wm", "VSS", "armed"),
               logic("nfet_01v8", "XWN1", "win_b", "wn", "READY"),
               logic("nfet_01v8", "XO1N", "above", "VSS", "out2"),
               logic("nfet_01v8", "XDN", "on", "VSS", "on_b"),
               logic("nfet_01v8", "XWN2", "wn", "wm", "rdel_b"),
               logic("nfet_01v8", "XB1N", "rdel_b", "VSS", "rdel")]

    # thick switch
    switch_nf = finger("XNS")[2]
    switch = [island("nfet_g5v0d10v5", "XNS", ["an"] + ["G2", "an"] * (switch_nf // 2), ["on"] * switch_nf)]

    # lvt loads and the second stage pMOS
    second_nf = finger("XS2P")[2]
    load_row = [load_island(),
                island("pfet_01v8_lvt", "XS2P", ["VDD"] + ["out2", "VDD"] * (second_nf // 2), ["cb"] * second_nf)]

    # bias pMOS: XQD and XQC, XPD and XPO
    bias_p = [island("pfet_01v8", None, ["qref", "VDD", "ncmp"], ["qref", "qref"], upper),
              island("pfet_01v8", None, ["pref", "VDD", "nl"], ["pref", "pref"], upper)]

    # pMOS logic and the sleep hold XAU, in the order of the nMOS logic below
    p_logic = [logic("pfet_01v8", "XAU", "an", "VDD", "READY"),
               logic("pfet_01v8", "XWIP", "win", "VDD", "win_b"),
               logic("pfet_01v8", "XGP1", "on_b", "VDD", "win"),
               logic("pfet_01v8", "XGP2", "on_b", "VDD", "above"),
               logic("pfet_01v8", "XA1P", "re_b", "VDD", "re"),
               logic("pfet_01v8", "XA2P", "armed", "VDD", "re_b"),
               logic("pfet_01v8", "XWP3", "win_b", "VDD", "armed"),
               logic("pfet_01v8", "XWP1", "win_b", "VDD", "READY"),
               logic("pfet_01v8", "XO1P", "above", "VDD", "out2"),
               logic("pfet_01v8", "XDP", "on", "VDD", "on_b"),
               logic("pfet_01v8", "XWP2", "win_b", "VDD", "rdel_b"),
               logic("pfet_01v8", "XB1P", "rdel_b", "VDD", "rdel")]
    return [pull_row, bias_row, pair_row, n_logic], [switch], [p_logic, load_row, bias_p]


def gap_after(row, index):
    """Space after an island: a dummy stands at the diffusion spacing from its own device."""
    if index + 1 < len(row):
        left, right = row[index], row[index + 1]
        if (left.get("dummy") or right.get("dummy")) and left["w"] == right["w"] and left["l"] == right["l"]:
            return DUMMY_GAP
    return ISLAND_GAP


def island_length(item):
    count = len(item["gates"])
    return (count + 1) * 0.29 + count * item["l"]


def row_length(row):
    return sum(island_length(item) for item in row) + sum(gap_after(row, index) for index in range(len(row) - 1))


def ring_width(rows):
    return 2 * (RING_W + RING_GAP) + max(row_length(row) for row in rows)


def unique(nets):
    return [net for index, net in enumerate(nets) if net not in nets[:index] and net != RING]


class Wiring:
    """Horizontal met2 tracks in channels between rows and one met3 riser per net beside the rings."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = []
        self.risers = {}

    def channel(self, nets, y0):
        """Stack one track per net upwards from y0, supplies wide; returns the tracks and the top."""
        tracks = {}
        y = y0
        for index, net in enumerate(nets):
            if index and (net in QUIET or nets[index - 1] in QUIET):
                y += QUIET_GAP
            width = SUPPLY_W if net in SUPPLIES else TRACK_W
            track = {"net": net, "y0": y, "y1": y + width, "xs": []}
            self.tracks.append(track)
            tracks[net] = track
            y += width + TRACK_GAP
        return tracks, y - TRACK_GAP

    def strip(self, track, strip):
        centre = (strip[0] + strip[2]) / 2
        rect(self.cell, "met1", centre - 0.145, track["y0"], centre + 0.145, strip[1] + 0.1)
        cuts(self.cell, "via1", centre - 0.075, track["y0"] + 0.1, centre + 0.075, track["y1"] - 0.1, pitch=0.33)
        track["xs"].append(centre)

    def stub(self, track, bar):
        centre = (bar[0] + bar[2]) / 2
        rect(self.cell, "met1", centre - 0.15, bar[1], centre + 0.15, track["y1"])
        cuts(self.cell, "via1", centre - 0.075, track["y0"] + 0.1, centre + 0.075, track["y1"] - 0.1, pitch=0.33)
        track["xs"].append(centre)

    def assign_risers(self, x0, extra):
        """Give a riser to each net on two tracks or more and to each in extra, quiet nets first; returns the
        risers' right edge."""
        counts = {}
        for track in self.tracks:
            counts[track["net"]] = counts.get(track["net"], 0) + 1
        nets = [net for net in unique([track["net"] for track in self.tracks])
                if net not in SUPPLIES and (counts[net] > 1 or net in extra)]
        nets += [net for net in extra if net not in nets]
        first = unique([net for net in RISER_ORDER if net in nets])
        nets = first + [net for net in nets if net not in first]
        x = x0
        for net in nets:
            self.risers[net] = {"x": x + RISER_W / 2, "ys": []}
            x += RISER_PITCH + (QUIET_GAP if net in QUIET else 0.0)
        return x

    def reach(self, net, y):
        """Mark a height that the riser of net must reach."""
        self.risers[net]["ys"].append(y)
        return self.risers[net]["x"]

    def finish(self, edge_nets):
        """Draw every track, its riser via, the supply stacks and the risers."""
        done_edges = set()
        for track in self.tracks:
            net, y0, y1 = track["net"], track["y0"], track["y1"]
            xs = list(track["xs"])
            if net in self.risers:
                xr = self.reach(net, (y0 + y1) / 2)
                xs.append(xr)
                cuts(self.cell, "via2", xr - 0.1, (y0 + y1) / 2 - 0.1, xr + 0.1, (y0 + y1) / 2 + 0.1)
            if net in edge_nets and net not in done_edges:
                xs.append(0.0)
                done_edges.add(net)
                label(self.cell, net, "met2", 0.3, (y0 + y1) / 2)
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            track["x0"], track["x1"] = max(x0, 0.0), x1
            rect(self.cell, "met2", track["x0"], y0, x1, y1)
            if net in SUPPLIES:
                rect(self.cell, "met3", x0, y0, x1, y1)
                track["via2"] = cuts(self.cell, "via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, pitch=0.41)
                track["via3"] = cuts(self.cell, "via3", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, pitch=0.41)
        for net, riser in self.risers.items():
            x = riser["x"]
            rect(self.cell, "met3", x - RISER_W / 2, min(riser["ys"]) - 0.35, x + RISER_W / 2, max(riser["ys"]) + 0.35)
            label(self.cell, net, "met3", x, (min(riser["ys"]) + max(riser["ys"])) / 2)


def gate_pad(cell, bar, edge):
    """Widen the gate contact of a short finger to hold its licon and mcon."""
    centre = (bar[0] + bar[2]) / 2
    rect(cell, "poly", centre - 0.165, edge + 0.12, centre + 0.165, edge + 0.56)
    rect(cell, "li", centre - 0.165, edge + 0.255, centre + 0.165, edge + 0.425)
    rect(cell, "npc", centre - 0.2, edge + 0.155, centre + 0.2, edge + 0.525)
    return rect(cell, "met1", centre - 0.165, edge + 0.18, centre + 0.165, edge + 0.5)


def draw_row(cell, wiring, row, x, y):
    """One row of islands on baseline y, its S/D channel below and its gate channel above."""
    sd_nets = unique([net for item in row for net in item["sd"] if net not in LOCAL])
    sd_nets = [net for net in sd_nets if net in SUPPLIES] + [net for net in sd_nets if net not in SUPPLIES]
    sd_tracks, top = wiring.channel(sd_nets, y)
    baseline = top + 0.4

    # place the islands and collect their strips and bars
    strips, bars, ties = [], [], []
    row_x0 = x
    tallest = baseline
    for index, item in enumerate(row):
        gates = item["gates"]
        groups, first = [], 0
        for end in range(1, len(gates) + 1):
            if end == len(gates) or gates[end] != gates[first]:
                groups.append((first, end - 1, gates[first]))
                first = end
        drawn = mos_row(cell, item["kind"], item["w"], item["l"], len(gates), x, baseline,
                        groups=[(start, last) for start, last, _ in groups])
        edge = drawn["diff"][3]
        for (start, last, net), bar in zip(groups, drawn["bars"]):
            if item["l"] < 0.3:
                bar = gate_pad(cell, bar, edge)
            if net != RING:
                bars.append((net, bar))
            elif start == 0 and item.get("outer") != "right":
                ties.append((bar, drawn["strips"][0]))
            else:
                ties.append((bar, drawn["strips"][last + 1]))
        strips += list(zip(item["sd"], drawn["strips"]))
        tallest = max(tallest, edge)
        x = drawn["diff"][2] + gap_after(row, index)

    # merge the implants across the islands, which would otherwise leave slivers beside a dummy
    rules = MOS[row[0]["kind"]]
    row_x1 = x - gap_after(row, len(row) - 1)
    rect(cell, "nsdm" if rules["type"] == "n" else "psdm", row_x0 - 0.125, baseline - 0.125, row_x1 + 0.125,
         tallest + 0.125)
    if rules["thick"] and rules["type"] == "n":
        rect(cell, "hvntm", row_x0 - 0.185, baseline - 0.185, row_x1 + 0.185, tallest + 0.185)

    # join the strips down to their tracks, and run each supply track the length of the row
    for net, strip in strips:
        if net not in LOCAL:
            wiring.strip(sd_tracks[net], strip)
    for net in SUPPLIES:
        if net in sd_tracks:
            sd_tracks[net]["xs"] += [row_x0, row_x1]

    # tie each dummy gate to its outer source
    for bar, strip in ties:
        rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], bar[3])
        rect(cell, "met1", min(strip[0], bar[0]), bar[1], max(strip[2], bar[2]), bar[3])

    # stack the gate tracks above the tallest bar and join the bars up
    gate_tracks, top = wiring.channel(unique([net for net, _ in bars]), tallest + BAR_TOP + 0.4)
    for net, bar in bars:
        wiring.stub(gate_tracks[net], bar)
    return {"baseline": baseline, "edge": tallest, "top": top, "sd": sd_tracks}


def draw_ring(cell, wiring, rows, x0, y0, kind, thick):
    """Rows stacked in one tap ring whose lower left corner is (x0, y0); returns the ring, the row records
    and the centres of the tap strips between rows."""
    width = ring_width(rows)
    y = y0 + RING_W + 0.4
    records, between = [], []
    for index, row in enumerate(rows):
        # start a row with a port at the left edge, and end every other row at the riser side
        x = x0 + RING_W + RING_GAP
        if not any(net in PORTS for item in row for net in item["sd"] + item["gates"]):
            x += width - ring_width([row])
        records.append(draw_row(cell, wiring, row, x, y))
        y = records[-1]["top"] + 0.6

        # add a tap across the ring between its rows, which keeps every diffusion within 15 um of one
        if index + 1 < len(rows):
            tap = rect(cell, "tap", x0, y, x0 + width, y + RING_W)
            rect(cell, "nsdm" if kind == "n" else "psdm", tap[0], tap[1] - 0.125, tap[2], tap[3] + 0.125)
            via_stack(cell, (tap[0] + RING_W + 0.3, tap[1], tap[2] - RING_W - 0.3, tap[3]), "tap", "met4")
            between.append(y + RING_W / 2)
            y += RING_W + 0.6
    box = (x0, y0, x0 + width, y - 0.2 + RING_W)
    tap_ring(cell, *box, kind, thick=thick, width=RING_W)
    return box, records, between


def lift(cell, head, top):
    """Widen a narrow resistor head and stack it up to top."""
    centre = (head[0] + head[2]) / 2
    box = (centre - 0.3, head[1], centre + 0.3, head[3])
    rect(cell, "met1", *box)
    via_stack(cell, box, "met1", top)
    return box


def arrive(cell, wiring, net, x, y):
    """Run a met2 arrival from the riser of net out to x at height y, and up to met3 at both ends."""
    xr = wiring.reach(net, y)
    rect(cell, "met2", min(x, xr) - 0.3, y - 0.25, max(x, xr) + 0.3, y + 0.25)
    cuts(cell, "via2", xr - 0.1, y - 0.1, xr + 0.1, y + 0.1)
    cuts(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_assist(library):
    cell = gdstk.Cell("hoisink_assist")
    wiring = Wiring(cell)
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

    # give every shared net a riser beside the rings
    riser_x1 = wiring.assign_risers(device_x1 + 1.5, ARRIVALS)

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

    # label EN_INT on the foot of XRE
    en_foot = lift(cell, re_low, "met3")
    label(cell, "EN_INT", "met3", columns[2], (en_foot[1] + en_foot[3]) / 2)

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
    vss_sheet = rect(cell, "met4", 0, 0, device_x1, t_box[3] + 1.0)
    for box in (n_box, t_box):
        via_stack(cell, (box[0], box[1], box[2], box[1] + RING_W), "met1", "met4")
    vss_port = (1.0, 1.0)
    label(cell, "VSS", "met4", *vss_port)

    # cover the n-well with a VDD sheet
    vdd_sheet = rect(cell, "met4", 0, p_box[1] - 0.5, device_x1, p_box[3] + 0.5)
    via_stack(cell, (p_box[0], p_box[3] - RING_W, p_box[2], p_box[3]), "met1", "met4")
    vdd_port = (1.0, (vdd_sheet[1] + vdd_sheet[3]) / 2)
    label(cell, "VDD", "met4", *vdd_port)

    # climb from the keeper's gate track to the VDD sheet on met3
    tie_top = p_box[1] + 1.0
    for track in ties:
        middle = (track["y0"] + track["y1"]) / 2
        cuts(cell, "via2", TIE_X - 0.1, middle - 0.1, TIE_X + 0.1, middle + 0.1)
        rect(cell, "met3", TIE_X - 0.25, middle - 0.35, TIE_X + 0.25, tie_top + 0.35)
        cuts(cell, "via3", TIE_X - 0.1, tie_top - 0.1, TIE_X + 0.1, tie_top + 0.1)

    # record each supply path from its port to the far end of a row's supply track
    # The cuts stand all along the track, so half its length bounds the spread along it.
    straps = Straps("hoisink_assist")
    paths = [("VSS", "the pull-down mirror and keeper", n_rows[0]),
             ("VSS", "the comparator bias and tail", n_rows[1]),
             ("VSS", "the input pair dummies", n_rows[2]), ("VSS", "the nMOS logic", n_rows[3]),
             ("VDD", "the pMOS logic", p_rows[0]), ("VDD", "the lvt loads and second stage", p_rows[1]),
             ("VDD", "the bias pMOS", p_rows[2])]
    for net, name, record in paths:
        sheet, port = (vss_sheet, vss_port) if net == "VSS" else (vdd_sheet, vdd_port)
        track = record["sd"][net]
        straps.add(f"{net} to {name}", [
            ("met4", abs((track["y0"] + track["y1"]) / 2 - port[1]), sheet[2] - sheet[0]),
            ("met4", track["x1"] - port[0], sheet[3] - sheet[1]),
            ("via3", track["via3"]),
            ("via2", track["via2"]),
            ("met2+met3", (track["x1"] - track["x0"]) / 2, SUPPLY_W)])
    straps.write(FOLDER)
    return cell


CELLS = (draw_assist,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_assist")
