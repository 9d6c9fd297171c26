"""Transistor runs beside the model: burst, static and noise decks."""

import importlib.util
import pathlib

import blocks
from blocks import BlockError, need

ROOT = pathlib.Path(__file__).resolve().parents[1]


def corner_deck(bench, corner):
    """A bench deck of signoff/hoisink.toml, on the corner's header and netlist."""
    lines = (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError(f"benches/{bench} has no title line")
    return "\n".join([lines[0], "", f".include {corner.header}", f".include {corner.netlist}",
                      *lines[1:]]) + "\n"


def run_bench(bench, corner):
    folder = corner.folder / pathlib.Path(bench).stem
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / pathlib.Path(bench).name
    deck.write_text(corner_deck(bench, corner))
    return folder, blocks.printed_figures(blocks.run_ngspice(deck))


def burst_metrics_module():
    spec = importlib.util.spec_from_file_location("burst_metrics",
                                                  ROOT / "tools" / "burst_metrics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def burst_figures(corner):
    """Overshoot, undershoot and pre-burst VLO of the transistor burst."""
    folder, _ = run_bench("burst.sp", corner)
    metrics = burst_metrics_module()
    time, vlo, vin = metrics.read_record(folder / "burst_wave.txt")
    return metrics.metrics(time, vlo, vin)


def static_figures(corner):
    _, figures = run_bench("static.sp", corner)
    return need(figures, "vlo_0ma"), need(figures, "vlo_4ma")


def noise_figure(corner):
    _, figures = run_bench("noise.sp", corner)
    return need(figures, "vlo_uvrms")
