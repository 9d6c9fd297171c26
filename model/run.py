#!/usr/bin/env python3
"""hoisink model against the transistors"""

import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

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


def prepare(block_inputs):
    """OTA parameters and divider resistors of the model from its block runs."""
    ota = equations.ota_parameters(block_inputs["dc_gain"], block_inputs["mid_gain"],
                                   block_inputs["zero_hz"], block_inputs["gbw_hz"],
                                   block_inputs["cc_f"], block_inputs["ota_limit_a"])
    white = inputs.white_level(block_inputs["divider_noise"])
    block_inputs["r1_ohm"], block_inputs["r2_ohm"] = equations.divider_resistors_ohm(
        white, block_inputs["ratio"], block_inputs["temp_c"])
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


def print_inputs(block_inputs, ota):
    figures = {
        "ota_dc_gain": block_inputs["dc_gain"],
        "ota_offset_mv": block_inputs["offset_v"] * 1e3,
        "ota_gbw_mhz": block_inputs["gbw_hz"] / 1e6,
        "ota_gm_us": ota["gm_s"] * 1e6,
        "ota_limit_ua": ota["limit_a"] * 1e6,
        "divider_ratio": block_inputs["ratio"],
        "mirror_ratio": block_inputs["mirror_ratio"],
        "pnp_turn_on_ua": block_inputs["pnp_turn_on_a"] * 1e6,
        "sink_lag_ns": block_inputs["sink_lag_s"] * 1e9,
        "standing_ua": block_inputs["standing"](TARGET_V) * 1e6,
        "c_g2_pf": block_inputs["c_g2_f"] * 1e12,
        "c_decap_pf": block_inputs["c_decap_f"] * 1e12,
        "load_peak_ma": block_inputs["load"].y.max() * 1e3,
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
    print(f"overshoot_error_mv = {abs(model['overshoot_mv'] - measured['overshoot_mv']):.4f}")
    log(f"model: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
