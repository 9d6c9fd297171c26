#!/usr/bin/env python3
"""VLO through a burst at several corners."""

import sys

import numpy as np

import burst_metrics
import plot_common
from plot_common import PlotError
from wrdata import find_edges

BEFORE_S = 50e-9
AFTER_S = 200e-9


def read_corners(pairs):
    """Return {corner: (time, VLO, IN)} from CORNER=FILE pairs."""
    return plot_common.read_corner_pairs(pairs, read_burst)


def read_burst(path):
    """Return time, VLO and IN of one burst record that holds at least one edge."""
    time, vlo, vin = burst_metrics.read_record(path)
    if len(find_edges(time, vin)[0]) == 0:
        raise PlotError(f"{path}: no edge in the IN column")
    return time, vlo, vin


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

    plot_common.finish(figure, f"VLO through a burst at {', '.join(records)}", run, "tools/plot_burst.py", path)


def main(argv=None):
    return plot_common.paired_main(argv, __doc__, "plot_burst", "CORNER=FILE",
                                   "burst_wave.txt of the burst bench at each corner", read_corners, plot)


if __name__ == "__main__":
    sys.exit(main())
