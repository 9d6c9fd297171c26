#!/usr/bin/env python3
"""hoisink core on one edge, model against transistors"""

import pathlib
import re
import sys


ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import equations
import inputs
import run
import transistors
from blocks import BlockError, log, need, spice_number
from equations import Curve, ModelError

CORE_VLO_V = 3.300
EDGE_S = 150e-9
AGREEMENT_MV = 25.0


def edge_source(deck_text, name="Iedge"):
    """The PWL load edge of a core deck, as a curve."""
    for line in deck_text.splitlines():
        words = line.split(None, 3)
        if len(words) == 4 and words[0].lower() == name.lower():
            match = re.fullmatch(r"PWL\s*\((.*)\)", words[3].strip(), re.IGNORECASE)
            if not match:
                break
            values = [spice_number(word) for word in match.group(1).split()]
            if len(values) < 4 or len(values) % 2:
                raise BlockError(f"{name}: PWL needs pairs of time and current")
            return Curve("core edge", values[0::2], values[1::2])
    raise BlockError(f"no PWL source {name} in the core deck")


def main():
    try:
        corner = inputs.Corner()
        log(f"model of the core at {corner.name}: block runs")
        block_inputs = inputs.model_inputs(corner, 1, 1)
        ota = run.prepare(block_inputs)
        edge = edge_source((ROOT / "benches" / "core_edge.sp").read_text())
        block_inputs["load"] = equations.Family("core edge", [CORE_VLO_V], [edge])
        point = equations.held_gate_point(block_inputs, CORE_VLO_V)

        # predict the core with GATE held, G2 free and G2 clamped
        model = {}
        for name, g2_free in (("free", True), ("clamped", False)):
            times, record, _ = equations.edge_response(block_inputs, ota, EDGE_S, g2_free=g2_free,
                                                       ota_active=False, point=point)
            model[name] = equations.excursions_mv(times, record[:, 0], CORE_VLO_V)[0]
            model[f"{name}_g2"] = (record[:, 1].max() - point["vg2_v"]) * 1e3

        # run both core decks
        log("transistors: core with G2 free and with G2 clamped")
        _, free = transistors.run_bench("core_edge.sp", corner)
        _, clamped = transistors.run_bench("model/core_clamped.sp", corner)
        measured = {"free": need(free, "rise_mv"), "clamped": need(clamped, "rise_mv"),
                    "free_g2": need(free, "g2_rise_mv")}
    except (BlockError, ModelError, OSError) as error:
        print(f"model_core: error: {error}", file=sys.stderr)
        return 1

    print(f"model_free_rise_mv = {model['free']:.3f}")
    print(f"transistor_free_rise_mv = {measured['free']:.3f}")
    print(f"model_clamped_rise_mv = {model['clamped']:.3f}")
    print(f"transistor_clamped_rise_mv = {measured['clamped']:.3f}")
    print(f"model_free_g2_rise_mv = {model['free_g2']:.3f}")
    print(f"transistor_free_g2_rise_mv = {measured['free_g2']:.3f}")
    print(f"free_error_mv = {abs(model['free'] - measured['free']):.3f}")
    print(f"clamped_error_mv = {abs(model['clamped'] - measured['clamped']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
