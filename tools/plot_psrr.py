#!/usr/bin/env python3
"""Rejection of VHI and VDD at VLO at several corners."""

import sys

import numpy as np

import plot_common
import wrdata
from plot_common import PlotError

BAND_HZ = (1e4, 1e7)
SUPPLIES = ("VHI", "VDD")


def read_record(path):
    """Return frequency and the rejection of VHI and of VDD in dB, over the whole band."""
    frequency, vhi_db, vdd_db = wrdata.read_record(path, ("frequency", "VHI dB", "VDD dB"))
    low, high = BAND_HZ
    if not (np.isclose(frequency[0], low, rtol=1e-6) and np.isclose(frequency[-1], high, rtol=1e-6)):
        raise PlotError(f"{path}: the band is {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {low:g} to {high:g} Hz")
    return frequency, vhi_db, vdd_db


def worst(frequency, rejection_db):
    """Return the least rejection and the frequency at which it lies."""
    k = int(np.argmin(rejection_db))
    return rejection_db[k], frequency[k]


def read_corners(pairs):
    """Return {corner: record} from CORNER=FILE pairs."""
    return plot_common.read_corner_pairs(pairs, read_record)


def plot(path, records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.4))

    # draw both supplies of each corner, the least rejection marked
    for corner, (frequency, *curves) in records.items():
        color = None
        for supply, rejection_db, style in zip(SUPPLIES, curves, ("-", "--")):
            line, = axis.semilogx(frequency, rejection_db, style, linewidth=0.9, color=color,
                                  label=f"{supply}, {corner}")
            color = line.get_color()
            least_db, at_hz = worst(frequency, rejection_db)
            axis.plot(at_hz, least_db, "o", markersize=4, color=color)
            print(f"{corner} {supply}: least rejection {least_db:.1f} dB at {at_hz / 1e3:.0f} kHz")
    axis.set_xlim(*BAND_HZ)
    axis.set_ylabel("rejection at VLO (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(loc="upper right", fontsize=7.5, ncol=len(records))
    axis.grid(which="both", linewidth=0.3)

    plot_common.finish(figure, "Supply rejection at VLO, standing point, no load, least rejection marked",
                       run, "tools/plot_psrr.py", path)


def main(argv=None):
    return plot_common.paired_main(argv, __doc__, "plot_psrr", "CORNER=FILE",
                                   "psrr_curves.txt of the psrr bench: frequency, VHI and VDD rejection in dB",
                                   read_corners, plot)


if __name__ == "__main__":
    sys.exit(main())
