#!/usr/bin/env python3
"""VLO through a burst at several corners."""

import argparse
import pathlib
import sys

import numpy as np

import burst_metrics
import plot_common
from plot_common import PlotError
from wrdata import RecordError, find_edges

BEFORE_S = 50e-9
AFTER_S = 200e-9


def read_corners(pairs):
    """Return {corner: (time, VLO, IN)} from CORNER=FILE pairs."""
    records = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise PlotError(f"{pair}: expected CORNER=FILE")
        if corner in records:
            raise PlotError(f"corner {corner} given twice")
        time, vlo, vin = burst_metrics.read_record(path)
        if len(find_edges(time, vin)[0]) == 0:
            raise PlotError(f"{path}: no edge in the IN column")
        plot_common.require_extracted_core(pathlib.Path(path).parent)
        records[corner] = (time, vlo, vin)
    return records


def window(records):
    """Return the burst window, from before the first edge to after the last, over all corners."""
    edges = np.concatenate([find_edges(time, vin)[0] for time, _, vin in records.values()])
    return edges.min() - BEFORE_S, edges.max() + AFTER_S


def plot(path, records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start, stop = window(records)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5),
                                          gridspec_kw={"height_ratios": [3, 1]})

    # draw VLO of each corner, IN of the first
    for corner, (time, vlo, _) in records.items():
        inside = (time >= start) & (time <= stop)
        upper.plot(time[inside] * 1e9, vlo[inside], linewidth=0.8, label=corner)
    upper.axhline(burst_metrics.TARGET_V, color="grey", linewidth=0.5, linestyle="--")
    upper.set_ylabel("VLO (V)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(linewidth=0.3)
    corner, (time, _, vin) = next(iter(records.items()))
    inside = (time >= start) & (time <= stop)
    lower.plot(time[inside] * 1e9, vin[inside], linewidth=0.8, color="black")
    lower.set_ylabel(f"IN1 at {corner} (V)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(start * 1e9, stop * 1e9)
    lower.grid(linewidth=0.3)

    plot_common.title(figure, f"VLO through a burst at {', '.join(records)}", run,
                      "tools/plot_burst.py")
    figure.tight_layout()
    plot_common.save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", metavar="CORNER=FILE",
                        help="burst_wave.txt of the burst bench at each corner")
    parser.add_argument("--plot", metavar="FILE", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, for the title")
    arguments = parser.parse_args(argv)

    try:
        for pair in arguments.records:
            print(f"reading {pair}")
        records = read_corners(arguments.records)
        plot(arguments.plot, records, arguments.run)
    except (RecordError, PlotError) as error:
        print(f"plot_burst: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
