"""Model inputs from the block runs."""

import math
import os
import pathlib

import numpy as np

import blocks
import decks
from blocks import BlockError, need
from equations import Curve

VREF_V = 1.2
# nets of the capacitors that the model reads from the netlist
CAPACITOR_NODES = {"c_g2": ("hoisink_stage", "g2"), "c_decap": ("hoisink_decap", "VLO"),
                   "cc": ("hoisink_ota", "zc"), "cff": ("hoisink_divider", "FB")}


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
    return {"dc_gain": dc_gain, "mid_gain": mid_gain, "zero_hz": zero_hz, "gbw_hz": gbw_hz,
            "cin_f": cin_f}


def white_level(curve, low_hz=1e4, high_hz=1e5):
    return float(np.median(curve(np.logspace(math.log10(low_hz), math.log10(high_hz), 5))))


def load_edge(time_s, current_a, vin_v):
    """Load current from the rising edge of IN, as a curve from the edge."""
    level = vin_v.max() / 2
    rising = np.nonzero((vin_v[:-1] < level) & (vin_v[1:] >= level))[0]
    if len(rising) == 0:
        raise BlockError("the fixture's IN never rises")
    k = rising[-1]
    edge_s = time_s[k] + (level - vin_v[k]) / (vin_v[k + 1] - vin_v[k]) * (time_s[k + 1] - time_s[k])
    after = time_s >= edge_s - 5e-9
    if time_s[-1] - edge_s < 80e-9:
        raise BlockError("the fixture record ends less than 80 ns after the rising edge")
    return Curve("load", time_s[after] - edge_s, current_a[after])


def sink_lag_s(time_s, sink_a, start_s, stop_s):
    """Time from the drive step to 63 % of the sink's rise."""
    window = (time_s >= start_s) & (time_s <= stop_s)
    t, y = time_s[window], sink_a[window]
    low, high = y[0], y[-1]
    if high - low <= 0:
        raise BlockError("the sink does not rise on its drive step")
    level = low + (1 - math.exp(-1)) * (high - low)
    k = np.nonzero(y >= level)[0][0]
    return float(t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1]) - start_s)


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
    ota_folder, ota_figures = run_deck(
        corner.folder, "ota", decks.ota_deck(corner.header, corner.netlist, ota_count,
                                             divider_count))
    core_folder, core_figures = run_deck(
        corner.folder, "core", decks.core_deck(corner.header, corner.netlist, units, transient))

    # read their figures and records
    unit_f = {size: need(core_figures, f"mim_f_{k}") for k, size in enumerate(units, 1)}
    offsets, outs = read_ota_instances(ota_figures, ota_count)
    ratios = read_dividers(ota_figures, divider_count)
    small = ota_small_signal(ota_folder)

    local = blocks.read_columns(core_folder / "local.txt", 4)
    vsg = decks.CORE_VLO_V - local[0]
    m3 = blocks.read_columns(core_folder / "m3.txt", 2)
    standing = blocks.read_columns(core_folder / "standing.txt", 2)
    sink = blocks.read_columns(core_folder / "sink.txt", 2)
    ota_noise = blocks.read_columns(ota_folder / "ota_noise.txt", 2)
    divider_noise = blocks.read_columns(ota_folder / "divider_noise.txt", 2)

    inputs = {
        "corner": corner.name, "temp_c": corner.temp_c, "vref_v": VREF_V,
        "offsets_v": offsets, "ratios": ratios, "ota_out_v": outs,
        "offset_v": float(offsets.mean()), "ratio": float(ratios.mean()),
        "ota_limit_a": need(ota_figures, "ota_limit_a"),
        "m2": Curve("M2", vsg, local[1]),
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
    }
    inputs["c_vlo_f"] = inputs["c_decap_f"] + inputs["cff_f"]

    if transient:
        record = blocks.read_columns(core_folder / "transient.txt", 4)
        inputs["sink_lag_s"] = sink_lag_s(record[0], record[1], decks.STEP_AT_S, decks.STEP_END_S)
        inputs["load"] = load_edge(record[0], record[2], record[3])
    return inputs
