#!/usr/bin/env python3
# hoisink core layout

import os
import sys

import gdstk

# sink sizes, as in cells/hoisink_sink.spice
MIRROR_W = 10.0
MIRROR_L = 1.0
MIRROR_NF = 2
R4_W = 2.85
R4_L = 10.0
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_COLUMNS = 4
PNP_ROWS = 4
PNP_PITCH = 6.44

# stage sizes, as in cells/hoisink_stage.spice
M12_FINGER_W = 10.0
M12_L = 0.5
M1_NF = 12
M2_NF = 10
M3_W = 40.0
M3_L = 0.5
M3_NF = 4
RS3_W = 2.85
RS3_L = 2.9
MEN_W = 20.0
MEN_L = 0.15
MEN_NF = 4
CG2_W = 46.0
CG2_L = 46.0
CG2_VSS_UNITS = 4
CG2_ENB_UNITS = 2

# strap width of VLO and VSS where the full current flows
TRUNK_WIDTH = 12.0

# stage ring and bar spacing
RING_W = 0.41
RING_GAP = 0.6
BAR_REACH = 0.56
HVI_CLEARANCE = 1.2

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_pr", "gds",
                       "sky130_fd_pr.gds")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "polyres": (66, 13),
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
    rect(cell, "rpm", x - w / 2 - 0.2, y - head - 0.2, x + w / 2 + 0.2, y + l + head + 0.2)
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
            cuts(cell, "via1", cx + 1.825 + 0.085, cy + 1.825 + 0.085, cx + 4.875 - 0.085, cy + 4.875 - 0.085,
                 pitch=0.5)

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
    return cell


def interleave(slots, picks):
    """Indices of picks slots spread evenly and symmetrically among slots."""
    chosen = [int((k + 0.5) * slots / picks) for k in range(picks)]
    if len(set(chosen)) != picks or chosen != [slots - 1 - index for index in reversed(chosen)]:
        raise ValueError(f"no symmetric spread of {picks} in {slots}")
    return chosen


def strip_vias(cell, centre, y0, y1):
    # met1 to met2 cuts along one source or drain strip
    cuts(cell, "via1", centre - 0.075, y0 + 0.1, centre + 0.075, y1 - 0.1)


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
    return cell


CELLS = (draw_stage, draw_sink)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(folder, exist_ok=True)
    for draw in CELLS:
        library = gdstk.Library("hoisink_core", unit=1e-6, precision=1e-9)
        cell = draw(library)
        library.add(cell)
        path = os.path.join(folder, f"{cell.name}.gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
