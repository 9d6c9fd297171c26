#!/usr/bin/env python3
"""hoisink static yield from one mismatch sample"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import decks
import equations
import inputs
from blocks import BlockError, log
from equations import ModelError

# Instances in the spread deck. Under mismatch the setup time of the deck grows as the
# square of the OTA count (4 s for 12, 22 s for 24 at tt), so the OTAs are kept to 12.
OTA_INSTANCES = 12
DIVIDER_INSTANCES = 24
STATIC_LOAD_A = 4e-3


def main():
    try:
        corner = inputs.Corner()
        log(f"yield at {corner.name}: block runs for the loop gain")
        block_inputs = inputs.model_inputs(corner, 1, 1, transient=False)

        # take the spreads across the instances of one deck
        log(f"yield: {OTA_INSTANCES} OTA and {DIVIDER_INSTANCES} divider instances")
        _, figures = inputs.run_deck(corner.folder, "spread", decks.ota_deck(
            corner.header, corner.netlist, OTA_INSTANCES, DIVIDER_INSTANCES, small_signal=False))
        offsets_v, _ = inputs.read_ota_instances(figures, OTA_INSTANCES)
        ratios = inputs.read_dividers(figures, DIVIDER_INSTANCES)
        offset_sigma_v = float(np.std(offsets_v, ddof=1))
        ratio_sigma = float(np.std(ratios, ddof=1))
        block_inputs["offset_v"] = float(offsets_v.mean())
        block_inputs["ratio"] = float(ratios.mean())

        # place the mean VLO at both loads, with the loop gain error
        means_v = [equations.static_point(block_inputs, load)["vlo_v"]
                   for load in (0.0, STATIC_LOAD_A)]
        sigma_v = equations.vlo_sigma_v(offset_sigma_v, ratio_sigma, block_inputs["ratio"],
                                        means_v[0])
        yield_pct = equations.static_yield_pct(means_v, sigma_v)
    except (BlockError, ModelError, OSError) as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1

    print(f"offset_mean_mv = {block_inputs['offset_v'] * 1e3:.5f}")
    print(f"offset_sigma_mv = {offset_sigma_v * 1e3:.5f}")
    print(f"ratio_sigma_ppm = {ratio_sigma * 1e6:.4f}")
    print(f"vlo_0ma_v = {means_v[0]:.6f}")
    print(f"vlo_4ma_v = {means_v[1]:.6f}")
    print(f"vlo_sigma_mv = {sigma_v * 1e3:.5f}")
    print(f"static_yield_pct = {yield_pct:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
