#!/usr/bin/env python3
"""VLO through bursts of several lengths at several corners."""

import pathlib
import sys

import numpy as np

import burst_metrics
import plot_common
from plot_common import PlotError
from wrdata import find_edges

LENGTH_TOLERANCE_S = 2e-9
BEFORE_S = 100e-9
AFTER_S = 400e-9
ZOOM_V = (3.27, 3.33)


def parse_label(label):
    """Return (corner, burst length in us) from a label such as tt:0.4."""
    corner, separator, length = label.partition(":")
    try:
        burst_us = float(length)
    except ValueError:
        burst_us = None
    if not separator or not corner or burst_us is None or burst_us <= 0:
        raise PlotError(f"{label}: expected CORNER:BURST_US")
    return corner, burst_us


def burst_span(time, vin):
    """Return the first and last edge of IN, the burst's start and end."""
    edges, _ = find_edges(time, vin)
    if len(edges) < 2:
        raise PlotError("fewer than two edges in the IN column")
    return edges[0], edges[-1]


def read_runs(pairs):
    """Return {(corner, burst_us): (time, VLO, IN)} from CORNER:BURST_US=FILE pairs, checking
    that each record holds a burst of the length that its label gives."""
    records = {}
    for pair in pairs:
        label, separator, path = pair.partition("=")
        if not separator or not path:
            raise PlotError(f"{pair}: expected CORNER:BURST_US=FILE")
        key = parse_label(label)
        if key in records:
            raise PlotError(f"{label} given twice")
        time, vlo, vin = burst_metrics.read_record(path)
        try:
            start, end = burst_span(time, vin)
        except PlotError as error:
            raise PlotError(f"{path}: {error}")
        if abs((end - start) - key[1] * 1e-6) > LENGTH_TOLERANCE_S:
            raise PlotError(f"{path}: a burst of {(end - start) * 1e6:.3f} us, "
                            f"labelled {key[1]:g} us")
        plot_common.require_extracted_core(pathlib.Path(path).parent)
        records[key] = (time, vlo, vin)
    return records


def plot(path, records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lengths = sorted({burst_us for _, burst_us in records})
    corners = list(dict.fromkeys(corner for corner, _ in records))
    figure, axes = plt.subplots(len(corners), 1, sharex=True, figsize=(7, 1.4 * len(corners) + 1.3),
                                squeeze=False)
    colors = dict(zip(lengths, plt.rcParams["axes.prop_cycle"].by_key()["color"]))

    # draw one panel a corner, the longest burst first, time from the burst's first edge
    # The shorter bursts follow the longer ones until they end, so each is drawn over them. The
    # lines are not antialiased, which keeps nine steep traces within the datasheet's PNG size.
    for axis, corner in zip(axes[:, 0], corners):
        for burst_us in reversed(lengths):
            if (corner, burst_us) not in records:
                continue
            time, vlo, vin = records[(corner, burst_us)]
            start, end = burst_span(time, vin)
            inside = (time >= start - BEFORE_S) & (time <= start + max(lengths) * 1e-6 + AFTER_S)
            axis.plot((time[inside] - start) * 1e6, vlo[inside], linewidth=0.7, antialiased=False,
                      color=colors[burst_us], label=f"{burst_us:g} us")
        axis.axhline(burst_metrics.TARGET_V, color="grey", linewidth=0.5, linestyle="--")
        axis.set_ylim(*ZOOM_V)
        axis.set_ylabel(f"VLO at {corner} (V)")
        axis.grid(linewidth=0.3)
    axes[0, 0].legend(loc="upper right", fontsize=7.5, ncol=len(lengths), title="burst", title_fontsize=7.5)
    axes[-1, 0].set_xlim(-BEFORE_S * 1e6, max(lengths) + AFTER_S * 1e6)
    axes[-1, 0].set_xlabel("time from the burst's first edge (us)")

    plot_common.finish(figure, f"VLO through bursts of {', '.join(f'{b:g}' for b in lengths)} us "
                       f"at {', '.join(corners)}, the peak of each edge clipped", run, "tools/plot_long_burst.py", path)


def main(argv=None):
    return plot_common.paired_main(argv, __doc__, "plot_long_burst", "CORNER:BURST_US=FILE",
                                   "long_burst_wave.txt of the long_burst bench for each corner and burst length",
                                   read_runs, plot)


if __name__ == "__main__":
    sys.exit(main())
