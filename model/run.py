#!/usr/bin/env python3
"""hoisink model against the transistors"""

import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import decks
import equations
import inputs
import transistors
from blocks import BlockError, log
from equations import ModelError
from wrdata import RecordError

OTA_INSTANCES = 4
DIVIDER_INSTANCES = 4
EDGE_S = 300e-9
TARGET_V = 3.300
STATIC_LOAD_A = 4e-3

# band of the OTA's response that sets its output capacitance and lag, the band of an edge
OTA_FIT_LOW_HZ = 1e6
OTA_FIT_HIGH_HZ = 30e6


def prepare(block_inputs):
    """OTA parameters, divider resistors and divider capacitances from the block runs."""
    ota = equations.ota_parameters(block_inputs["dc_gain"], block_inputs["mid_gain"],
                                   block_inputs["zero_hz"], block_inputs["gbw_hz"],
                                   block_inputs["cc_f"], block_inputs["ota_limit_a"])
    ota["transfer"] = block_inputs["ota_transfer"]
    frequency, response = block_inputs["ota_response"]
    ota["cout_f"], ota["lags_s"] = equations.ota_lag_fit(frequency, response, ota, OTA_FIT_LOW_HZ,
                                                        OTA_FIT_HIGH_HZ)

    # add the top level's wire loads, which the block decks do not hold
    ota["cout_f"] += block_inputs["out_wire_f"]
    white = inputs.white_level(block_inputs["divider_noise"])
    block_inputs["r1_ohm"], block_inputs["r2_ohm"] = equations.divider_resistors_ohm(
        white, block_inputs["ratio"], block_inputs["temp_c"])
    frequency, response = block_inputs["divider_response"]
    block_inputs["cff_f"], block_inputs["cfb_f"] = equations.divider_capacitances_f(
        frequency, response, block_inputs["r1_ohm"], block_inputs["r2_ohm"], OTA_FIT_LOW_HZ,
        OTA_FIT_HIGH_HZ)
    block_inputs["cfb_f"] += block_inputs["fb_wire_f"]
    return ota


def predict(block_inputs, ota):
    """Static error, one load edge and noise."""
    static_0 = equations.static_point(block_inputs, 0.0)
    static_4 = equations.static_point(block_inputs, STATIC_LOAD_A)
    times, record, point = equations.edge_response(block_inputs, ota, EDGE_S)
    overshoot, undershoot = equations.excursions_mv(times, record[:, 0], point["vlo_v"])
    g2_rise = (record[:, 1].max() - point["vg2_v"]) * 1e3
    noise = equations.vlo_noise_vrms(block_inputs, ota, static_0)
    return {
        "overshoot_mv": overshoot,
        "undershoot_mv": undershoot,
        "static_0ma_err_mv": (static_0["vlo_v"] - TARGET_V) * 1e3,
        "static_4ma_err_mv": (static_4["vlo_v"] - TARGET_V) * 1e3,
        "loop_gain_err_4ma_mv": static_4["gain_error_v"] / block_inputs["ratio"] * 1e3,
        "noise_uvrms": noise * 1e6,
        "g2_rise_mv": g2_rise,
    }


def sink_check(block_inputs):
    """The sink term on the drive pulse of the core deck, beside the sink's own run."""
    points = decks.drive_pulse_points()
    drive = equations.Curve("drive pulse", [t for t, _ in points] + [1.0],
                            [i for _, i in points] + [points[-1][1]])
    time_s, current_a = block_inputs["sink_record"]
    times, record = equations.sink_pulse_response(block_inputs, drive, time_s[-1])
    return inputs.sink_pulse(times, record[:, 0]), inputs.sink_pulse(time_s, current_a)


def print_inputs(block_inputs, ota):
    point = equations.static_point(block_inputs, 0.0)
    standing_drive_v, standing_drop_v = equations.sink_state(
        float(block_inputs["m2"](point["vsg_v"])), block_inputs)
    figures = {
        "ota_dc_gain": block_inputs["dc_gain"],
        "ota_offset_mv": block_inputs["offset_v"] * 1e3,
        "ota_gbw_mhz": block_inputs["gbw_hz"] / 1e6,
        "ota_gm_us": ota["gm_s"] * 1e6,
        "ota_limit_ua": ota["limit_a"] * 1e6,
        "ota_cout_ff": ota["cout_f"] * 1e15,
        "ota_lag_1_ns": ota["lags_s"][0] * 1e9,
        "ota_lag_2_ns": ota["lags_s"][1] * 1e9,
        "divider_ratio": block_inputs["ratio"],
        "mirror_ratio": block_inputs["mirror_ratio"],
        "pnp_turn_on_ua": block_inputs["pnp_turn_on_a"] * 1e6,
        "r4_ohm": block_inputs["r4_ohm"],
        "base_cap_pf": block_inputs["base_cap"](standing_drop_v) * 1e12,
        "drive_cap_pf": block_inputs["drive_cap"](standing_drive_v) * 1e12,
        "cff_ff": block_inputs["cff_f"] * 1e15,
        "fb_cap_ff": block_inputs["cfb_f"] * 1e15,
        "standing_ua": block_inputs["standing"](TARGET_V) * 1e6,
        "c_g2_pf": block_inputs["c_g2_f"] * 1e12,
        "c_decap_pf": block_inputs["c_decap_f"] * 1e12,
        "load_peak_ma": block_inputs["load"].reference.y.max() * 1e3,
    }
    for name, value in figures.items():
        print(f"input_{name} = {value:.6g}")


def main():
    start = time.monotonic()
    try:
        corner = inputs.Corner()
        log(f"model at {corner.name}: block runs")
        block_inputs = inputs.model_inputs(corner, OTA_INSTANCES, DIVIDER_INSTANCES)
        ota = prepare(block_inputs)
        log("model: static point, load edge and noise")
        model = predict(block_inputs, ota)
        sink_model, sink_block = sink_check(block_inputs)

        log("transistors: burst, static and noise decks")
        burst = transistors.burst_figures(corner)
        vlo_0ma, vlo_4ma = transistors.static_figures(corner)
        noise_uvrms = transistors.noise_figure(corner)
    except (BlockError, ModelError, RecordError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    measured = {
        "overshoot_mv": burst["overshoot_mv"],
        "undershoot_mv": burst["undershoot_mv"],
        "static_0ma_err_mv": (vlo_0ma - TARGET_V) * 1e3,
        "static_4ma_err_mv": (vlo_4ma - TARGET_V) * 1e3,
        "noise_uvrms": noise_uvrms,
    }
    print_inputs(block_inputs, ota)
    for name, value in model.items():
        print(f"model_{name} = {value:.4f}")
    for name, value in measured.items():
        print(f"transistor_{name} = {value:.4f}")
    for key, name, scale in (("peak_a", "sink_peak_ma", 1e3), ("charge_c", "sink_charge_pc", 1e12),
                             ("tail_c", "sink_tail_pc", 1e12)):
        print(f"model_{name} = {sink_model[key] * scale:.4f}")
        print(f"transistor_{name} = {sink_block[key] * scale:.4f}")
    print(f"overshoot_error_mv = {abs(model['overshoot_mv'] - measured['overshoot_mv']):.4f}")
    log(f"model: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
