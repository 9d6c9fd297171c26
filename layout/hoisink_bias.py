#!/usr/bin/env python3
# hoisink bias generator layout

import os
import sys

import gdstk

from primitives import (MOS, Straps, cuts, label, mim_unit, mos_row, netlist_sizes, rect, res_high_po, tap_ring,
                        via_stack, write_cells)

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

    def channel(self, nets, y0, supply=None):
        """Stack one track per net upwards from y0, the row's own supply wide; returns the tracks and the top."""
        tracks = {}
        y = y0
        for index, net in enumerate(nets):
            if index and (net in QUIET or nets[index - 1] in QUIET):
                y += QUIET_GAP
            width = SUPPLY_W if net == supply else TRACK_W
            track = {"net": net, "y0": y, "y1": y + width, "xs": [], "supply": net == supply}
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
        """Give a riser to each net on two tracks or more and to each in extra; returns the risers' right edge."""
        counts = {}
        for track in self.tracks:
            counts[track["net"]] = counts.get(track["net"], 0) + 1
        nets = [net for net in unique([track["net"] for track in self.tracks])
                if net not in SUPPLIES and counts[net] > 1]
        nets += [net for net in extra if net not in nets]
        nets = [net for net in QUIET if net in nets] + [net for net in nets if net not in QUIET]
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
            row_x0, row_x1 = min(xs) - 0.3, max(xs) + 0.3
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

            # stack a supply track to its sheet only over its own row, since it passes the other risers on met2
            if track["supply"]:
                track["row"] = (row_x0, row_x1)
                rect(self.cell, "met3", row_x0, y0, row_x1, y1)
                track["via2"] = cuts(self.cell, "via2", row_x0 + 0.1, y0 + 0.1, row_x1 - 0.1, y1 - 0.1, pitch=0.41)
                track["via3"] = cuts(self.cell, "via3", row_x0 + 0.1, y0 + 0.1, row_x1 - 0.1, y1 - 0.1, pitch=0.41)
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
    rules = MOS[row[0]["kind"]]
    supply = "VSS" if rules["type"] == "n" else "VDD"
    sd_nets = unique([net for item in row for net in item["sd"]])
    sd_nets = [net for net in sd_nets if net == supply] + [net for net in sd_nets if net != supply]
    sd_tracks, top = wiring.channel(sd_nets, y, supply)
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
                        groups=[(first, last) for first, last, _ in groups])
        edge = drawn["diff"][3]
        for (first, last, net), bar in zip(groups, drawn["bars"]):
            if item["l"] < 0.3:
                bar = gate_pad(cell, bar, edge)
            if net != RING:
                bars.append((net, bar))
            elif first == 0 and item.get("outer") != "right":
                ties.append((bar, drawn["strips"][0]))
            else:
                ties.append((bar, drawn["strips"][last + 1]))
        strips += list(zip(item["sd"], drawn["strips"]))
        tallest = max(tallest, edge)
        x = drawn["diff"][2] + gap_after(row, index)

    # merge the implants across the islands, which would otherwise leave slivers beside a dummy
    row_x1 = x - gap_after(row, len(row) - 1)
    rect(cell, "nsdm" if rules["type"] == "n" else "psdm", row_x0 - 0.125, baseline - 0.125, row_x1 + 0.125,
         tallest + 0.125)

    # join the strips down to their tracks, and run the supply track the length of the row
    for net, strip in strips:
        wiring.strip(sd_tracks[net], strip)
    sd_tracks[supply]["xs"] += [row_x0, row_x1]

    # tie each dummy gate to its outer source
    for bar, strip in ties:
        rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], bar[3])
        rect(cell, "met1", min(strip[0], bar[0]), bar[1], max(strip[2], bar[2]), bar[3])

    # stack the gate tracks above the tallest bar and join the bars up
    gate_tracks, top = wiring.channel(unique([net for net, _ in bars]), tallest + BAR_TOP + 0.4)
    for net, bar in bars:
        wiring.stub(gate_tracks[net], bar)
    return {"baseline": baseline, "edge": tallest, "top": top, "sd": sd_tracks}


def draw_ring(cell, wiring, rows, x0, y0, kind):
    """Rows stacked in one tap ring whose lower left corner is (x0, y0); returns the ring and row records."""
    width = ring_width(rows)
    y = y0 + RING_W + 0.4
    records = []
    for index, row in enumerate(rows):
        records.append(draw_row(cell, wiring, row, x0 + RING_W + RING_GAP, y))
        y = records[-1]["top"] + 0.6

        # add a tap across the ring between its rows, stacked to the supply sheet
        if index + 1 < len(rows):
            tap = rect(cell, "tap", x0, y, x0 + width, y + RING_W)
            implant = "nsdm" if kind == "n" else "psdm"
            rect(cell, implant, tap[0], tap[1] - 0.125, tap[2], tap[3] + 0.125)
            via_stack(cell, (tap[0] + RING_W + 0.3, tap[1], tap[2] - RING_W - 0.3, tap[3]), "tap", "met4")
            y += RING_W + 0.6
    box = (x0, y0, x0 + width, y - 0.2 + RING_W)
    tap_ring(cell, *box, kind, thick=False, width=RING_W)
    return box, records


def lift(cell, head, top):
    """Widen a resistor head and stack it up to top."""
    centre = (head[0] + head[2]) / 2
    box = (centre - 0.3, head[1], centre + 0.3, head[3])
    rect(cell, "met1", *box)
    via_stack(cell, box, "met1", top)
    return box


def arrive(cell, wiring, net, x, y, up=True):
    """Run a met2 arrival from the riser of net out to x at height y, and up to met3 there if asked."""
    xr = wiring.reach(net, y)
    rect(cell, "met2", min(x, xr) - 0.3, y - 0.25, max(x, xr) + 0.3, y + 0.25)
    cuts(cell, "via2", xr - 0.1, y - 0.1, xr + 0.1, y + 0.1)
    if up:
        cuts(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_bias(library):
    cell = gdstk.Cell("hoisink_bias")
    wiring = Wiring(cell)
    n_rows_spec, p_rows_spec = device_rows()
    right = EDGE_X + max(ring_width(rows) for rows in (n_rows_spec, p_rows_spec))

    # place the nMOS ring with the matched core at the bottom, then the pMOS ring in its own n-well
    n_box, n_rows = draw_ring(cell, wiring, n_rows_spec, right - ring_width(n_rows_spec), RES_BOTTOM + 3.0, "p")
    p_box, p_rows = draw_ring(cell, wiring, p_rows_spec, right - ring_width(p_rows_spec), n_box[3] + WELL_CLEARANCE,
                              "n")
    device_x1 = right + 0.18

    # give every shared net a riser beside the rings, the supplies too for the gates tied to them
    riser_x1 = wiring.assign_risers(device_x1 + 1.5, ARRIVALS)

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
    vss_sheet = rect(cell, "met4", 0, 0, device_x1, n_box[3] + 1.0)
    via_stack(cell, (n_box[0], n_box[1], n_box[2], n_box[1] + RING_W), "met1", "met4")
    vss_port = (1.0, 1.0)
    label(cell, "VSS", "met4", *vss_port)
    vdd_sheet = rect(cell, "met4", 0, p_box[1] - 0.5, device_x1, p_box[3] + 0.5)
    via_stack(cell, (p_box[0], p_box[3] - RING_W, p_box[2], p_box[3]), "met1", "met4")
    vdd_port = (1.0, (vdd_sheet[1] + vdd_sheet[3]) / 2)
    label(cell, "VDD", "met4", *vdd_port)

    # record each supply path from its port to the far end of a row's supply track
    # The cuts stand all along the track, so half its length bounds the spread along it.
    straps = Straps("hoisink_bias")
    paths = [("VSS", "the matched core", n_rows[0]), ("VSS", "the nMOS logic", n_rows[1]),
             ("VSS", "the READY sink", n_rows[2]), ("VDD", "the core mirror", p_rows[0]),
             ("VDD", "the pMOS logic", p_rows[1])]
    for net, name, record in paths:
        sheet, port = (vss_sheet, vss_port) if net == "VSS" else (vdd_sheet, vdd_port)
        track = record["sd"][net]
        row_x0, row_x1 = track["row"]
        straps.add(f"{net} to {name}", [
            ("met4", abs((track["y0"] + track["y1"]) / 2 - port[1]), sheet[2] - sheet[0]),
            ("met4", row_x1 - port[0], sheet[3] - sheet[1]),
            ("via3", track["via3"]),
            ("via2", track["via2"]),
            ("met2+met3", (row_x1 - row_x0) / 2, SUPPLY_W)])
    straps.add("VSS to R1 and XCR", [
        ("met4", trunk[2] - vss_port[0], trunk[3] - trunk[1]),
        ("via3", bottom_via3)])
    straps.write(FOLDER)
    return cell


CELLS = (draw_bias,)


if __name__ == "__main__":
    write_cells(CELLS, FOLDER, "hoisink_bias")
