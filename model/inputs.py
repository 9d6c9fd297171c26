"""Model inputs from the block runs."""

import math
import os
import pathlib

import numpy as np

import blocks
import decks
from blocks import BlockError, need
from equations import Curve, Family

VREF_V = 1.2
# nets of the capacitors that the model reads from the netlist
CAPACITOR_NODES = {"c_g2": ("hoisink_stage", "g2"), "c_decap": ("hoisink_decap", "VLO"),
                   "cc": ("hoisink_ota", "zc"), "cff": ("hoisink_divider", "FB")}


# top level, for the wire loads between the blocks on the nets that the model integrates
TOP_LEVEL = pathlib.Path(__file__).resolve().parents[1] / "cells" / "hoisink.spice"
TOP_LEVEL_NODES = ("vlo", "out", "fb", "drive")


class Corner:
    """Header, netlist and folder of one signoff run."""

    def __init__(self, environment=os.environ):
        try:
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.name = environment.get("SIGNOFF_CORNER", "")
            self.temp_c = float(environment["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set, run this through signoff")
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BlockError(f"{path} does not exist")


def netlist_capacitances(netlist_text):
    """MIM units and plain capacitance of each node that the model needs."""
    found = {}
    for name, (subckt, node) in CAPACITOR_NODES.items():
        found[name] = blocks.node_capacitors(netlist_text, subckt, node)
    units = sorted({size for mims, _ in found.values() for size in mims})
    return found, units


def top_level_capacitance(path, node, subckt="hoisink"):
    """Plain capacitance on one net of the top level, zero when it has none."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockError(f"{path} does not exist")
    lines = blocks.subckt_lines(path.read_text(), subckt)
    total_f = 0.0
    for line in lines:
        words = line.split()
        if (words[0].lower().startswith("c") and len(words) >= 4
                and node.lower() in (word.lower() for word in words[1:3])):
            total_f += blocks.spice_number(words[3])
    return total_f


def has_subckt(netlist_text, name):
    return any(line.split()[:2] == [".subckt", name.lower()]
               for line in netlist_text.lower().splitlines() if line.strip())


def farads(found, unit_f):
    mims, plain_f = found
    return sum(count * unit_f[size] for size, count in mims.items()) + plain_f


def run_deck(folder, name, text):
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return folder, blocks.printed_figures(blocks.run_ngspice(deck))


def read_ota_instances(figures, count):
    offsets = np.array([need(figures, f"ota_offset_mv_{k}") for k in range(1, count + 1)])
    outs = np.array([need(figures, f"ota_out_v_{k}") for k in range(1, count + 1)])
    return offsets * 1e-3, outs


def read_dividers(figures, count):
    # printed as the departure from 4/11 in ppm, for its digits
    ratios = 4 / 11 + 1e-6 * np.array([need(figures, f"divider_ratio_ppm_{k}")
                                       for k in range(1, count + 1)])
    if np.any((ratios <= 0) | (ratios >= 1)):
        raise BlockError(f"divider ratio out of range: {ratios}")
    return ratios


def magnitude_at(frequency, magnitude, at_hz):
    return float(np.exp(np.interp(math.log(at_hz), np.log(frequency), np.log(magnitude))))


def falling_crossing_hz(frequency, magnitude, level):
    """First frequency at which the magnitude falls through level."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockError(f"magnitude never falls through {level:.4g}")
    k = below[0]
    fraction = (math.log(magnitude[k - 1]) - math.log(level)) / \
        (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(math.exp(math.log(frequency[k - 1])
                          + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))))


def ota_small_signal(folder):
    columns = blocks.read_columns(folder / "ota_ac.txt", None)
    frequency, input_current, gain = columns[0], columns[1], columns[2]
    dc_gain = float(gain[0])
    mid_gain = magnitude_at(frequency, gain, 1e6)
    zero_hz = falling_crossing_hz(frequency, gain, math.sqrt(2) * mid_gain)
    cin_f = magnitude_at(frequency, input_current, 1e6) / (2 * math.pi * 1e6)
    gbw = blocks.read_columns(folder / "ota_gbw.txt", 2)
    gbw_hz = falling_crossing_hz(gbw[0], gbw[1], 1.0)
    if len(columns) < 7:
        raise BlockError("ota_ac.txt: no real and imaginary columns of the first OTA and divider")
    response = columns[-4] + 1j * columns[-3]
    divider = columns[-2] + 1j * columns[-1]
    if np.max(np.abs(np.abs(response) - gain) / gain) > 1e-3:
        raise BlockError("ota_ac.txt: the complex response of OTA 1 does not match its magnitude")
    sweep = blocks.read_columns(folder / "ota_dc.txt", 2)
    transfer = ota_transfer(sweep[0] - VREF_V, sweep[1])
    return {"dc_gain": dc_gain, "mid_gain": mid_gain, "zero_hz": zero_hz, "gbw_hz": gbw_hz,
            "cin_f": cin_f, "ota_response": (frequency, response), "ota_transfer": transfer,
            "divider_response": (frequency, divider)}


def ota_transfer(input_v, output_a):
    """OTA output current against its input difference, zero at zero."""
    curve = Curve("OTA output current", input_v, output_a)
    curve = Curve("OTA output current", curve.x, curve.y - curve(0.0))
    if not curve(0.05) > 0 > curve(-0.05):
        raise BlockError("ota_dc.txt: the OTA's output current does not rise with its input")
    return curve


def white_level(curve, low_hz=1e4, high_hz=1e5):
    return float(np.median(curve(np.logspace(math.log10(low_hz), math.log10(high_hz), 5))))


def load_edge(time_s, current_a, vin_v):
    """Load current from the rising edge of IN, as a curve from the edge."""
    edge_s = rising_edge_s(time_s, vin_v)
    after = time_s >= edge_s - 5e-9
    if time_s[-1] - edge_s < 80e-9:
        raise BlockError("the fixture record ends less than 80 ns after the rising edge")
    return Curve("load", time_s[after] - edge_s, current_a[after])


def rising_edge_s(time_s, vin_v):
    """Time at which IN last rises through half its swing."""
    level = vin_v.max() / 2
    rising = np.nonzero((vin_v[:-1] < level) & (vin_v[1:] >= level))[0]
    if len(rising) == 0:
        raise BlockError("the fixture's IN never rises")
    k = rising[-1]
    return time_s[k] + (level - vin_v[k]) / (vin_v[k + 1] - vin_v[k]) * (time_s[k + 1] - time_s[k])


def base_resistor_ohm(base_drop_v, node_a, below_v=0.3):
    """R4 from the base node current while the PNPs are still off."""
    off = (base_drop_v > 0.02) & (base_drop_v <= below_v)
    if np.count_nonzero(off) < 4:
        raise BlockError(f"the base sweep holds fewer than 4 points below {below_v:g} V")
    slope = np.polyfit(base_drop_v[off], node_a[off], 1)[0]
    if slope <= 0:
        raise BlockError("the base node current does not rise with the base drop")
    return float(1 / slope)


def level_curve(name, figures, level_name, value_name, levels=None):
    """A curve of printed figures value_k against level_k or against given levels."""
    count = len(levels) if levels is not None else None
    if count is None:
        count = 0
        while f"{value_name}_{count + 1}" in figures:
            count += 1
    values = np.array([need(figures, f"{value_name}_{k}") for k in range(1, count + 1)])
    if levels is None:
        levels = np.array([need(figures, f"{level_name}_{k}") for k in range(1, count + 1)])
    if count < 2:
        raise BlockError(f"{value_name}: fewer than 2 points in the run")
    if np.any(values <= 0):
        raise BlockError(f"{value_name}: a capacitance is not positive")
    return Curve(name, levels, values)


def sink_curves(base, drive_sweep, figures, vlo_v=decks.CORE_VLO_V):
    """Drive node, mirror, R4, base and collector curves of the sink from its DC runs."""
    base_drop = vlo_v - base[0]
    node_a, collector_a = base[2], base[3]
    r4_ohm = base_resistor_ohm(base_drop, node_a)
    drive_a, drive_v, drive_drop = drive_sweep[0], drive_sweep[3], vlo_v - drive_sweep[4]
    node = Curve("base node", base_drop, node_a)
    return {
        "r4_ohm": r4_ohm,
        "base_current": Curve("base current", base_drop, node_a - base_drop / r4_ohm),
        "collector": Curve("collector", base_drop, collector_a),
        "m4": Curve("M4", drive_v, drive_a),
        "m5": Curve("M5", drive_v, node(drive_drop)),
        "base_cap": level_curve("base capacitance", figures, None, "base_cap_f",
                                np.array(decks.base_cap_levels())),
        "sink_drive_cap": level_curve("drive node of the sink", figures, "sink_drive_v",
                                      "sink_drive_cap_f"),
    }


def sink_pulse(time_s, current_a, pulse_at_s=decks.PULSE_AT_S, end_s=None):
    """Peak of the sink's current and its charge above standing, in and after the pulse."""
    end_s = decks.pulse_end_s() if end_s is None else end_s
    time_s, current_a = np.asarray(time_s, float), np.asarray(current_a, float)
    before = time_s < pulse_at_s
    if np.count_nonzero(before) < 2:
        raise BlockError("the sink pulse record starts after the pulse")
    if time_s[-1] < end_s + 100e-9:
        raise BlockError("the sink pulse record ends less than 100 ns after the pulse")
    excess = current_a - float(np.mean(current_a[before]))
    inside = (time_s >= pulse_at_s) & (time_s <= end_s)
    after = time_s >= end_s
    return {"peak_a": float(current_a.max()),
            "charge_c": float(np.trapezoid(excess[inside], time_s[inside])),
            "tail_c": float(np.trapezoid(excess[after], time_s[after]))}


def mirror_ratio(drive_a, sink_a, at_a=50e-6):
    """Sink current per drive current before the PNPs turn on."""
    return float(np.interp(at_a, drive_a, sink_a - drive_a) / at_a)


def pnp_turn_on_a(drive_a, sink_a, ratio, excess=0.1):
    """Drive at which the sink first carries a tenth more than the mirror alone."""
    above = np.nonzero(sink_a - drive_a > (1 + excess) * ratio * drive_a)[0]
    above = above[drive_a[above] > 0]
    if len(above) == 0:
        raise BlockError("the PNPs never turn on in the sink's sweep")
    return float(drive_a[above[0]])


def model_inputs(corner, ota_count, divider_count, transient=True):
    """Run the block decks of one corner and gather the model's inputs."""
    # find the capacitors in the netlist
    netlist_text = corner.netlist.read_text()
    found, units = netlist_capacitances(netlist_text)

    # run the OTA and divider deck and the core deck
    bias_block = has_subckt(netlist_text, "hoisink_bias")
    blocks.log("OTA bias from " + ("the bias block" if bias_block else "an ideal 10 uA source"))
    ota_folder, ota_figures = run_deck(
        corner.folder, "ota", decks.ota_deck(corner.header, corner.netlist, ota_count,
                                             divider_count, bias_block=bias_block))
    core_folder, core_figures = run_deck(
        corner.folder, "core", decks.core_deck(corner.header, corner.netlist, units, transient))

    # read their figures and records
    unit_f = {size: need(core_figures, f"mim_f_{k}") for k, size in enumerate(units, 1)}
    offsets, outs = read_ota_instances(ota_figures, ota_count)
    ratios = read_dividers(ota_figures, divider_count)
    small = ota_small_signal(ota_folder)

    local = blocks.read_columns(core_folder / "local.txt", 5)
    vsg = decks.CORE_VLO_V - local[0]
    m3 = blocks.read_columns(core_folder / "m3.txt", 2)
    standing = blocks.read_columns(core_folder / "standing.txt", 2)
    sink = blocks.read_columns(core_folder / "sink.txt", 5)
    base = blocks.read_columns(core_folder / "base.txt", 4)
    ota_noise = blocks.read_columns(ota_folder / "ota_noise.txt", 2)
    divider_noise = blocks.read_columns(ota_folder / "divider_noise.txt", 2)

    inputs = {
        "corner": corner.name, "temp_c": corner.temp_c, "vref_v": VREF_V,
        "offsets_v": offsets, "ratios": ratios, "ota_out_v": outs,
        "offset_v": float(offsets.mean()), "ratio": float(ratios.mean()),
        "ota_limit_a": need(ota_figures, "ota_limit_a"),
        "m2": Curve("M2", vsg, local[1]),
        "m2_family": Family("M2", [decks.CORE_VLO_V, decks.RAISED_VLO_V],
                            [Curve("M2", vsg, local[1]), Curve("M2, VLO raised", vsg, local[4])]),
        "m1": Curve("M1", vsg, local[2]),
        "local": Curve("local path", vsg, local[3]),
        "m3": Curve("M3", m3[0], m3[1]),
        "m3_standing_a": decks.M3_STANDING_A,
        "standing": Curve("standing current", standing[0], standing[1]),
        "sink": Curve("sink", sink[0], sink[1] - sink[0]),
        "mirror_ratio": mirror_ratio(sink[0], sink[1]),
        "pnp_turn_on_a": pnp_turn_on_a(sink[0], sink[1], mirror_ratio(sink[0], sink[1])),
        "ota_noise": Curve("OTA input noise", ota_noise[0], ota_noise[1]),
        "divider_noise": Curve("divider noise", divider_noise[0], divider_noise[1]),
        "c_g2_f": farads(found["c_g2"], unit_f),
        "c_decap_f": farads(found["c_decap"], unit_f),
        "cc_f": farads(found["cc"], unit_f),
        "cff_f": farads(found["cff"], unit_f),
        **small,
        **sink_curves(base, sink, core_figures),
    }

    # add the top level's wire loads to the drive node and VLO
    for node in TOP_LEVEL_NODES:
        inputs[f"{node}_wire_f"] = top_level_capacitance(TOP_LEVEL, node)
    drive_cap = level_curve("drive node", core_figures, "core_drive_v", "core_drive_cap_f")
    inputs["drive_cap"] = Curve("drive node", drive_cap.x, drive_cap.y + inputs["drive_wire_f"])
    inputs["c_vlo_f"] = inputs["c_decap_f"] + inputs["cff_f"] + inputs["vlo_wire_f"]

    if transient:
        levels = decks.FIXTURE_VLO_V
        record = blocks.read_columns(core_folder / "transient.txt", 5 + len(levels))
        inputs["sink_record"] = (record[0], record[1])
        loads = [load_edge(record[0], current, record[2]) for current in record[5:]]
        inputs["load"] = Family("load", levels, loads)
    return inputs
