# hoisink layout primitives

import json
import os
import re
import sys

import gdstk

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_pr", "gds",
                       "sky130_fd_pr.gds")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, spacing, enclosure by the layer below and by the layer above
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"diff": "licon", "tap": "licon", "poly": "licon", "li": "mcon", "met1": "via1",
             "met2": "via2", "met3": "via3", "met4": "via4"}

# finger row rules: source/drain width, poly end cap, oxide, polarity
MOS = {
    "nfet_g5v0d10v5": {"sd": 0.29, "endcap": 0.13, "thick": True, "type": "n"},
    "pfet_g5v0d10v5": {"sd": 0.29, "endcap": 0.13, "thick": True, "type": "p"},
    "nfet_01v8": {"sd": 0.29, "endcap": 0.13, "thick": False, "type": "n"},
    "pfet_01v8": {"sd": 0.29, "endcap": 0.13, "thick": False, "type": "p"},
    "pfet_01v8_lvt": {"sd": 0.29, "endcap": 0.13, "thick": False, "type": "p", "lvt": True},
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cuts(cell, cut, x0, y0, x1, y1, pitch=None):
    """Fill a box with cuts; a box too small for one takes a single centred cut."""
    size, space = CUT[cut][0], CUT[cut][1]
    pitch = pitch or size + space
    placed = []
    for low, high in ((x0, x1), (y0, y1)):
        count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
        start = (low + high) / 2 - ((count - 1) * pitch + size) / 2
        placed.append([start + i * pitch for i in range(count)])
    for x in placed[0]:
        for y in placed[1]:
            rect(cell, cut, snap(x), snap(y), snap(x) + size, snap(y) + size)
    return len(placed[0]) * len(placed[1])


def cut_count(cut, x0, y0, x1, y1, pitch=None):
    """The number of cuts that cuts() places in a box, inside the enclosure of the layer below."""
    enclosure = max(CUT[cut][2], CUT[cut][3])
    size, space = CUT[cut][0], CUT[cut][1]
    pitch = pitch or size + space
    counts = [max(1, int((high - low - 2 * enclosure - size) / pitch + 1e-6) + 1) for low, high in ((x0, x1), (y0, y1))]
    return counts[0] * counts[1]


def via_stack(cell, box, bottom, top, pitch=None):
    """Draw the metals from bottom to top over box, with cut arrays between them.

    A bottom of diff, tap or poly is the caller's own shape and is not drawn here.
    """
    x0, y0, x1, y1 = box
    layers = [bottom] + STACK[STACK.index("li") if bottom in ("diff", "tap", "poly") else STACK.index(bottom) + 1:
                              STACK.index(top) + 1]
    for layer in layers:
        if layer in STACK:
            rect(cell, layer, x0, y0, x1, y1)
    for lower in layers[:-1]:
        cut = CUT_ABOVE[lower]
        enclosure = max(CUT[cut][2], CUT[cut][3])
        if lower == "tap":
            enclosure = 0.12
        cuts(cell, cut, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, pitch)
        if lower == "poly":
            rect(cell, "npc", x0 - 0.02, y0 - 0.02, x1 + 0.02, y1 + 0.02)
    return box


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def mos_row(cell, kind, w, l, nf, x, y, total=False, groups=None, bar="top", sd_bottom=None, sd_top=None):
    """A row of nf fingers on one diffusion whose lower left corner is (x, y).

    w is per finger unless total is set. Each (first, last) span of groups gets its own poly bar
    with li and met1 over it. Returns the diffusion, the source/drain centres and met1 strips
    (index 0 to nf), the finger spans and the met1 bar of each group.
    """
    rules = MOS[kind]
    finger_w = w / nf if total else w
    sd = rules["sd"]
    length = (nf + 1) * sd + nf * l
    diff = rect(cell, "diff", x, y, x + length, y + finger_w)
    top, bottom = y + finger_w, y

    # add the implants
    implant = "nsdm" if rules["type"] == "n" else "psdm"
    rect(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    if rules["thick"] and rules["type"] == "n":
        rect(cell, "hvntm", x - 0.185, y - 0.185, x + length + 0.185, top + 0.185)
    if rules.get("lvt"):
        reach = 0.56 if bar == "top" else 0.13
        low_reach = 0.13 if bar == "top" else 0.56
        rect(cell, "lvtn", x - 0.18, y - low_reach - 0.18, x + length + 0.18, top + reach + 0.18)

    # contact the sources and drains
    centres, strips = [], []
    metal_low = bottom if sd_bottom is None else sd_bottom
    metal_high = top if sd_top is None else sd_top
    for index in range(nf + 1):
        centre = x + index * (sd + l) + sd / 2
        centres.append(centre)
        rect(cell, "li", centre - 0.085, bottom, centre + 0.085, top)
        cuts(cell, "licon", centre - 0.085, bottom + 0.08, centre + 0.085, top - 0.08)
        cuts(cell, "mcon", centre - 0.085, bottom + 0.08, centre + 0.085, top - 0.08)
        strips.append(rect(cell, "met1", centre - sd / 2, metal_low, centre + sd / 2, metal_high))

    # draw the fingers and gate bars
    fingers = [(x + sd + i * (sd + l), x + sd + i * (sd + l) + l) for i in range(nf)]
    groups = groups if groups is not None else [(0, nf - 1)]
    sign = 1 if bar == "top" else -1
    edge = top if bar == "top" else bottom
    far = bottom - sign * rules["endcap"] if bar == "top" else top + rules["endcap"]
    bars = []
    for first, last in groups:
        x0, x1 = fingers[first][0], fingers[last][1]
        for finger in fingers[first:last + 1]:
            rect(cell, "poly", finger[0], far, finger[1], edge + sign * 0.12)
        rect(cell, "poly", x0, edge + sign * 0.12, x1, edge + sign * 0.56)
        contact_low, contact_high = sorted((edge + sign * 0.255, edge + sign * 0.425))
        rect(cell, "li", x0, contact_low, x1, contact_high)
        cuts(cell, "licon", x0 + 0.08, contact_low, x1 - 0.08, contact_high)
        cuts(cell, "mcon", x0 + 0.06, contact_low, x1 - 0.06, contact_high)
        bars.append(rect(cell, "met1", x0, edge + sign * 0.18, x1, edge + sign * 0.5))
    if groups:
        rect(cell, "npc", fingers[groups[0][0]][0] - 0.1, edge + sign * 0.155,
             fingers[groups[-1][1]][1] + 0.1, edge + sign * 0.525)
    return {"diff": diff, "sd": centres, "strips": strips, "fingers": fingers, "bars": bars}


def tap_ring(cell, x0, y0, x1, y1, kind="p", thick=True, width=0.41):
    """A tap ring whose outer edge is the box, with li and met1 over it; returns the met1 sides."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        rect(cell, "tap", *side)
    for side in sides[:2]:
        via_stack(cell, side, "tap", "met1")
    for sx0, sy0, sx1, sy1 in sides[2:]:
        via_stack(cell, (sx0, sy0 + 0.3, sx1, sy1 - 0.3), "tap", "met1")
        rect(cell, "li", sx0, sy0, sx1, sy1)
        rect(cell, "met1", sx0, sy0, sx1, sy1)

    # add the implant, well and oxide
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    rect(cell, implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    rect(cell, implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    margin = 0.185
    if kind == "n":
        margin = 0.33 if thick else 0.18
        rect(cell, "nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    if thick:
        rect(cell, "hvi", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    return sides


def res_high_po(cell, x, y, w, l):
    """A vertical res_high_po of w by l centred on x, its body from y up; returns both head met1 boxes, low first."""
    head = 2.08
    rect(cell, "poly", x - w / 2, y - head, x + w / 2, y + l + head)
    rect(cell, "polyres", x - w / 2, y, x + w / 2, y + l)
    # widen the marker of a narrow body to the 1.27 um that rpm.1a asks for
    rpm_half = max(w / 2 + 0.2, 0.635)
    rect(cell, "rpm", x - rpm_half, y - head - 0.2, x + rpm_half, y + l + head + 0.2)
    rect(cell, "psdm", x - w / 2 - 0.11, y - head - 0.11, x + w / 2 + 0.11, y + l + head + 0.11)
    rect(cell, "npc", x - w / 2 - 0.095, y - head - 0.095, x + w / 2 + 0.095, y + l + head + 0.095)

    # contact the heads through 0.19 um by 2 um slots
    slots = max(1, int((w - 0.53 + 0.52) / 0.71 + 1e-6))
    first = x - ((slots - 1) * 0.71 + 0.19) / 2
    heads = []
    for low, high in ((y - head, y), (y + l, y + l + head)):
        for index in range(slots):
            sx = first + index * 0.71
            slot_low = low + 0.08 if low < y else low
            rect(cell, "licon", sx, slot_low, sx + 0.19, slot_low + 2.0)
        rect(cell, "li", x - w / 2, low, x + w / 2, high)
        cuts(cell, "mcon", x - w / 2 + 0.08, low + 0.08, x + w / 2 - 0.08, high - 0.08)
        heads.append(rect(cell, "met1", x - w / 2 + 0.02, low + 0.055, x + w / 2 - 0.02, high - 0.055))
    return heads


# cap_mim_m3_1 unit with only a cross of met4 on via3 as its top plate lead
def mim_unit(cell, x, y, w, l, arm=2.0):
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect(cell, "capm", x, y, x + w, y + l)
    # Magic counts met4 over capm again as met4 to the bottom plate, so a full
    # met4 plate would add about 0.14 pF of false G2 load per unit.
    xc, yc = x + w / 2, y + l / 2
    arms = [rect(cell, "met4", x + 0.195, yc - arm / 2, x + w - 0.195, yc + arm / 2),
            rect(cell, "met4", xc - arm / 2, y + 0.195, xc + arm / 2, y + l - 0.195)]

    # fill both arms with via3, keeping the upright arm's cuts clear of the crossing
    across, upright = arms
    cuts(cell, "via3", across[0] + 0.105, across[1] + 0.105, across[2] - 0.105, across[3] - 0.105, pitch=0.4)
    for y0, y1 in ((upright[1] + 0.105, across[1] - 0.2), (across[3] + 0.2, upright[3] - 0.105)):
        cuts(cell, "via3", upright[0] + 0.105, y0, upright[2] - 0.105, y1, pitch=0.4)
    return bottom, arms


def kit_cell(name):
    """Read one cell of the kit GDS at build time as a raw cell, to be placed as it is."""
    if not os.path.isfile(KIT_GDS):
        sys.exit(f"kit GDS not found: {KIT_GDS} (is PDK_ROOT set?)")
    cells = gdstk.read_rawcells(KIT_GDS)
    if name not in cells:
        sys.exit(f"{name} is not in {KIT_GDS}")
    return cells[name]


def interleave(slots, picks):
    """Indices of picks slots spread evenly and symmetrically among slots."""
    chosen = [int((k + 0.5) * slots / picks) for k in range(picks)]
    if len(set(chosen)) != picks or chosen != [slots - 1 - index for index in reversed(chosen)]:
        raise ValueError(f"no symmetric spread of {picks} in {slots}")
    return chosen


def strip_vias(cell, centre, y0, y1):
    # met1 to met2 cuts along one source or drain strip
    cuts(cell, "via1", centre - 0.075, y0 + 0.1, centre + 0.075, y1 - 0.1)


def unique(nets, drop=None):
    return [net for index, net in enumerate(nets) if net not in nets[:index] and net != drop]


def island_length(item):
    count = len(item["gates"])
    return (count + 1) * 0.29 + count * item["l"]


def row_length(row, gap_after):
    return sum(island_length(item) for item in row) + sum(gap_after(row, index) for index in range(len(row) - 1))


def spacing_after(row, index, dummy_gap, island_gap):
    """Space after an island: a dummy stands at the diffusion spacing from its own device."""
    if index + 1 < len(row):
        left, right = row[index], row[index + 1]
        if (left.get("dummy") or right.get("dummy")) and left["w"] == right["w"] and left["l"] == right["l"]:
            return dummy_gap
    return island_gap


def gate_groups(gates):
    """Runs of one gate net as (first, last, net)."""
    groups, first = [], 0
    for end in range(1, len(gates) + 1):
        if end == len(gates) or gates[end] != gates[first]:
            groups.append((first, end - 1, gates[first]))
            first = end
    return groups


def gate_pad(cell, bar, edge):
    """Widen the gate contact of a short finger to hold its licon and mcon."""
    centre = (bar[0] + bar[2]) / 2
    rect(cell, "poly", centre - 0.165, edge + 0.12, centre + 0.165, edge + 0.56)
    rect(cell, "li", centre - 0.165, edge + 0.255, centre + 0.165, edge + 0.425)
    rect(cell, "npc", centre - 0.2, edge + 0.155, centre + 0.2, edge + 0.525)
    return rect(cell, "met1", centre - 0.165, edge + 0.18, centre + 0.165, edge + 0.5)


def place_islands(cell, row, x, baseline, gap_after, ring):
    """Draw a row of islands from x; returns the strips, gate bars and dummy ties, the row's right end and its
    top. An island marked top is lifted to the row's widest finger, and a gate net of ring marks a dummy."""
    strips, bars, ties = [], [], []
    tallest = baseline
    widest = max(item["w"] for item in row)
    for index, item in enumerate(row):
        groups = gate_groups(item["gates"])
        lift_by = widest - item["w"] if item.get("top") else 0.0
        drawn = mos_row(cell, item["kind"], item["w"], item["l"], len(item["gates"]), x, baseline + lift_by,
                        groups=[(first, last) for first, last, _ in groups])
        edge = drawn["diff"][3]
        for (first, last, net), bar in zip(groups, drawn["bars"]):
            if item["l"] < 0.3:
                bar = gate_pad(cell, bar, edge)
            if net != ring:
                bars.append((net, bar))
            elif first == 0 and item.get("outer") != "right":
                ties.append((bar, drawn["strips"][0]))
            else:
                ties.append((bar, drawn["strips"][last + 1]))
        strips += list(zip(item["sd"], drawn["strips"]))
        tallest = max(tallest, edge)
        x = drawn["diff"][2] + gap_after(row, index)
    return strips, bars, ties, x - gap_after(row, len(row) - 1), tallest


def draw_row(cell, wiring, row, x, y, gap_after, ring, bar_top, local=(), own_supply=False):
    """One row of islands on baseline y, its S/D channel below and its gate channel above. The S/D nets in local
    take no track. With own_supply only the row's own supply track is wide, and no gate track is."""
    wide = None
    if own_supply:
        wide = ("VSS",) if MOS[row[0]["kind"]]["type"] == "n" else ("VDD",)
    sd_nets = unique([net for item in row for net in item["sd"] if net not in local], ring)
    sd_wide = wiring.supplies if wide is None else wide
    sd_nets = [net for net in sd_nets if net in sd_wide] + [net for net in sd_nets if net not in sd_wide]
    sd_tracks, top = wiring.channel(sd_nets, y, sd_wide)
    baseline = top + 0.4

    # place the islands, then merge their implants
    strips, bars, ties, row_x1, tallest = place_islands(cell, row, x, baseline, gap_after, ring)
    row_implants(cell, row[0]["kind"], x, baseline, row_x1, tallest)

    # join the strips down to their tracks, and run each supply track the length of the row
    for net, strip in strips:
        if net not in local:
            strip_to_track(cell, sd_tracks[net], strip)
    for net in sd_wide:
        if net in sd_tracks:
            sd_tracks[net]["xs"] += [x, row_x1]
    tie_dummies(cell, ties)

    # stack the gate tracks above the tallest bar and join the bars up
    gate_wide = () if own_supply else None
    gate_tracks, top = wiring.channel(unique([net for net, _ in bars], ring), tallest + bar_top + 0.4, gate_wide)
    for net, bar in bars:
        bar_to_track(cell, gate_tracks[net], bar)
    return {"baseline": baseline, "edge": tallest, "top": top, "sd": sd_tracks}


def row_implants(cell, kind, x0, y0, x1, y1):
    # merge the implants across the islands, which would otherwise leave slivers beside a dummy
    rules = MOS[kind]
    rect(cell, "nsdm" if rules["type"] == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if rules["thick"] and rules["type"] == "n":
        rect(cell, "hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)


def tie_dummies(cell, ties):
    # tie each dummy gate to its outer source
    for bar, strip in ties:
        rect(cell, "met1", strip[0], strip[3] - 0.1, strip[2], bar[3])
        rect(cell, "met1", min(strip[0], bar[0]), bar[1], max(strip[2], bar[2]), bar[3])


def strip_to_track(cell, track, strip):
    centre = (strip[0] + strip[2]) / 2
    rect(cell, "met1", centre - 0.145, track["y0"], centre + 0.145, strip[1] + 0.1)
    cuts(cell, "via1", centre - 0.075, track["y0"] + 0.1, centre + 0.075, track["y1"] - 0.1, pitch=0.33)
    track["xs"].append(centre)


def bar_to_track(cell, track, bar):
    centre = (bar[0] + bar[2]) / 2
    rect(cell, "met1", centre - 0.15, bar[1], centre + 0.15, track["y1"])
    cuts(cell, "via1", centre - 0.075, track["y0"] + 0.1, centre + 0.075, track["y1"] - 0.1, pitch=0.33)
    track["xs"].append(centre)


def row_tap(cell, x0, y, width, ring_w, kind):
    """A tap across a ring between two rows, stacked to met4."""
    tap = rect(cell, "tap", x0, y, x0 + width, y + ring_w)
    rect(cell, "nsdm" if kind == "n" else "psdm", tap[0], tap[1] - 0.125, tap[2], tap[3] + 0.125)
    via_stack(cell, (tap[0] + ring_w + 0.3, tap[1], tap[2] - ring_w - 0.3, tap[3]), "tap", "met4")


def draw_risers(cell, risers, width):
    # draw each met3 riser over the heights it must reach, labelled with its net
    for net, riser in risers.items():
        x = riser["x"]
        rect(cell, "met3", x - width / 2, min(riser["ys"]) - 0.35, x + width / 2, max(riser["ys"]) + 0.35)
        label(cell, net, "met3", x, (min(riser["ys"]) + max(riser["ys"])) / 2)


class Tracks:
    """Horizontal met2 tracks in channels between rows and one met3 riser per net beside the rings. A supply
    track is stacked to met4 along its whole length, or only over its own row where row_stack is set."""

    def __init__(self, cell, supplies, quiet, quiet_gap, track_w, supply_w, track_gap, riser_w, riser_pitch,
                 row_stack=False):
        self.cell = cell
        self.supplies, self.quiet, self.quiet_gap = supplies, quiet, quiet_gap
        self.track_w, self.supply_w, self.track_gap = track_w, supply_w, track_gap
        self.riser_w, self.riser_pitch = riser_w, riser_pitch
        self.row_stack = row_stack
        self.tracks = []
        self.risers = {}

    def channel(self, nets, y0, wide=None):
        """Stack one track per net upwards from y0, the nets in wide (the supplies unless given) wide; returns
        the tracks and the top."""
        wide = self.supplies if wide is None else wide
        tracks = {}
        y = y0
        for index, net in enumerate(nets):
            if index and (net in self.quiet or nets[index - 1] in self.quiet):
                y += self.quiet_gap
            width = self.supply_w if net in wide else self.track_w
            track = {"net": net, "y0": y, "y1": y + width, "xs": [], "supply": net in wide}
            self.tracks.append(track)
            tracks[net] = track
            y += width + self.track_gap
        return tracks, y - self.track_gap

    def assign_risers(self, x0, extra, first, hole=0.0, shared_only=False):
        """Give a riser to each net on two tracks or more and to each in extra, the nets of first ahead in that
        order, with a hole after the first riser; returns the hole's left edge and the risers' right edge. With
        shared_only a net of extra on one track follows the shared nets instead of keeping its track order."""
        counts = {}
        for track in self.tracks:
            counts[track["net"]] = counts.get(track["net"], 0) + 1
        nets = [net for net in unique([track["net"] for track in self.tracks])
                if net not in self.supplies and (counts[net] > 1 or (net in extra and not shared_only))]
        nets += [net for net in extra if net not in nets]
        ahead = unique([net for net in first if net in nets])
        nets = ahead + [net for net in nets if net not in ahead]
        x = hole_x0 = x0
        for index, net in enumerate(nets):
            self.risers[net] = {"x": x + self.riser_w / 2, "ys": []}
            x += self.riser_pitch + (self.quiet_gap if net in self.quiet else 0.0)
            if index == 0:
                hole_x0 = x
                x += hole
        return hole_x0, x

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
            track["row"] = (min(xs) - 0.3, max(xs) + 0.3)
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

            # stack a supply track to its sheet
            if track["supply"]:
                stack_x0, stack_x1 = track["row"] if self.row_stack else (x0, x1)
                rect(self.cell, "met3", stack_x0, y0, stack_x1, y1)
                track["via2"] = cuts(self.cell, "via2", stack_x0 + 0.1, y0 + 0.1, stack_x1 - 0.1, y1 - 0.1, pitch=0.41)
                track["via3"] = cuts(self.cell, "via3", stack_x0 + 0.1, y0 + 0.1, stack_x1 - 0.1, y1 - 0.1, pitch=0.41)
        draw_risers(self.cell, self.risers, self.riser_w)

    def record_supplies(self, straps, paths, sheets):
        """Record each path from a sheet's port to the far end of a row's supply track, for paths of (net, name,
        row record) and sheets holding the (sheet, port) of each net."""
        for net, name, record in paths:
            sheet, port = sheets[net]
            track = record["sd"][net]
            x0, x1 = track["row"] if self.row_stack else (track["x0"], track["x1"])
            straps.add(f"{net} to {name}", supply_path(track, sheet, port, x0, x1, self.supply_w))


def vss_sheet(cell, x1, y1, rings, ring_w):
    """Cover the nMOS rings with a met4 VSS sheet from the origin, joined to the bottom edge of each ring;
    returns the sheet and its port."""
    sheet = rect(cell, "met4", 0, 0, x1, y1)
    for box in rings:
        via_stack(cell, (box[0], box[1], box[2], box[1] + ring_w), "met1", "met4")
    port = (1.0, 1.0)
    label(cell, "VSS", "met4", *port)
    return sheet, port


def vdd_sheet(cell, x1, well, ring_w):
    """Cover an n-well ring with a met4 VDD sheet, joined to its top edge; returns the sheet and its port."""
    sheet = rect(cell, "met4", 0, well[1] - 0.5, x1, well[3] + 0.5)
    via_stack(cell, (well[0], well[3] - ring_w, well[2], well[3]), "met1", "met4")
    port = (1.0, (sheet[1] + sheet[3]) / 2)
    label(cell, "VDD", "met4", *port)
    return sheet, port


def lift(cell, head, top):
    """Widen a narrow resistor head and stack it up to top."""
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


def supply_path(track, sheet, port, x0, x1, width):
    """Segments from a met4 sheet's port to the far end of a supply track stacked over x0 to x1. The cuts stand
    all along the track, so half its length bounds the spread along it."""
    return [("met4", abs((track["y0"] + track["y1"]) / 2 - port[1]), sheet[2] - sheet[0]),
            ("met4", x1 - port[0], sheet[3] - sheet[1]),
            ("via3", track["via3"]),
            ("via2", track["via2"]),
            ("met2+met3", (x1 - x0) / 2, width)]


# sheet resistance in ohm per square and resistance per cut, from the kit's Magic technology file
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT_OHM = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


RECORDS = {}


class Straps:
    """Resistance of each supply path of a cell, from the straps that its script places.

    write_cells writes the record of each cell beside its GDS.
    """

    def __init__(self, cell):
        self.cell = cell
        self.paths = {}
        RECORDS[cell] = self

    def add(self, path, segments):
        """segments: (layer, length along the current, width) or (cut, count).

        Layers joined by + are stacked straps in parallel, such as "met2+met3".
        """
        ohm = 0.0
        for segment in segments:
            if all(layer in SHEET for layer in segment[0].split("+")):
                layers, length, width = segment
                if length < 0 or width <= 0:
                    raise ValueError(f"{self.cell} {path}: bad {layers} strap {length} by {width}")
                ohm += length / width / sum(1 / SHEET[layer] for layer in layers.split("+"))
            else:
                cut, count = segment
                if count < 1:
                    raise ValueError(f"{self.cell} {path}: no {cut} cut")
                ohm += CUT_OHM[cut] / count
        self.paths[path] = self.paths.get(path, 0.0) + ohm
        return ohm

    def write(self, folder):
        path = os.path.join(folder, f"{self.cell}.straps.json")
        with open(path, "w") as handle:
            json.dump({"cell": self.cell, "ohm": self.paths}, handle, indent=1, sort_keys=True)
        return path


def netlist_sizes(path, subckt):
    """Instance name to model and parameters of one subcircuit of a SPICE file, numbers as floats."""
    devices, inside = {}, False
    with open(path) as handle:
        lines = [line.split(";")[0].strip() for line in handle]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            devices[words[0]] = {"model": model, **{key: float(value) for key, value in params.items()}}
    if not devices:
        sys.exit(f"no devices of {subckt} in {path}")
    return devices


def write_cells(draws, folder, library_name):
    """Draw each cell into its own GDS in folder, with its strap record beside it."""
    os.makedirs(folder, exist_ok=True)
    for draw in draws:
        library = gdstk.Library(library_name, unit=1e-6, precision=1e-9)
        cell = draw(library)
        library.add(cell)
        path = os.path.join(folder, f"{cell.name}.gds")
        library.write_gds(path)
        if cell.name in RECORDS:
            RECORDS[cell.name].write(folder)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
