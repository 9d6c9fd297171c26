#!/usr/bin/env python3
"""VLO as VHI rises after VDD and EN, at several corners."""

import sys

import numpy as np

import plot_common
import wrdata
from plot_common import PlotError

TARGET_V = 3.300
WINDOW_TOP_V = 3.465
VHI_LOW_V = 4.75
# VHI ends its ramp at exactly 4.75 V at ss_cold, so the crossing is taken 1 mV below
VHI_CROSSING_V = VHI_LOW_V - 1e-3
VHI_OFF_V = 0.1
BEFORE_S = 2e-6
AFTER_S = 4e-6
ZOOM_V = (3.0, 3.55)


def rising_crossing(time, signal, level):
    """Return the first time at which signal rises through level, interpolated."""
    above = signal >= level
    if above[0]:
        raise PlotError(f"the signal starts at or above {level:g}")
    index = np.nonzero(above)[0]
    if len(index) == 0:
        raise PlotError(f"the signal never reaches {level:g}")
    k = index[0] - 1
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def read_record(path):
    """Return time, VLO, VHI and EN, checking that EN rises before VHI leaves 0 V and that VHI
    reaches 4.75 V."""
    time, vlo, vhi, en = wrdata.read_record(path, ("time", "VLO", "VHI", "EN"))
    try:
        en_up = rising_crossing(time, en, en.max() / 2)
        vhi_start = rising_crossing(time, vhi, VHI_OFF_V)
    except PlotError as error:
        raise PlotError(f"{path}: {error}")
    if vhi.max() < VHI_CROSSING_V:
        raise PlotError(f"{path}: VHI never reaches {VHI_LOW_V:g} V (highest {vhi.max():.3f} V)")
    vhi_up = rising_crossing(time, vhi, VHI_CROSSING_V)
    if not en_up < vhi_start:
        raise PlotError(f"{path}: VHI leaves 0 V at {vhi_start * 1e6:.2f} us, "
                        f"before EN rises at {en_up * 1e6:.2f} us")
    return time, vlo, vhi, en, vhi_up


def read_corners(pairs):
    """Return {corner: record} from CORNER=FILE pairs."""
    return plot_common.read_corner_pairs(pairs, read_record)


def window(records):
    """Return the time window, from before VHI leaves 0 V to after it reaches 4.75 V, over all corners."""
    starts = [rising_crossing(time, vhi, VHI_OFF_V) for time, _, vhi, _, _ in records.values()]
    ends = [vhi_up for *_, vhi_up in records.values()]
    return min(starts) - BEFORE_S, max(ends) + AFTER_S


def plot(path, records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start, stop = window(records)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5),
                                          gridspec_kw={"height_ratios": [3, 2]})

    # draw VLO near its target above, VHI and VLO in full below, VHI reaching 4.75 V marked
    for corner, (time, vlo, vhi, _, vhi_up) in records.items():
        inside = (time >= start) & (time <= stop)
        line, = upper.plot(time[inside] * 1e6, vlo[inside], linewidth=0.8, label=corner)
        lower.plot(time[inside] * 1e6, vhi[inside], linewidth=0.8, color=line.get_color())
        lower.plot(time[inside] * 1e6, vlo[inside], linewidth=0.6, linestyle="--", color=line.get_color())
        upper.axvline(vhi_up * 1e6, color=line.get_color(), linewidth=0.5, linestyle=":")
        lower.plot(vhi_up * 1e6, VHI_LOW_V, "o", markersize=4, color=line.get_color())
    upper.axhline(TARGET_V, color="grey", linewidth=0.5, linestyle="--")
    upper.axhline(WINDOW_TOP_V, color="tab:red", linewidth=0.5, linestyle="--")
    upper.set_ylim(*ZOOM_V)
    upper.set_ylabel("VLO (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(linewidth=0.3)
    lower.set_ylabel("VHI, VLO dashed (V)")
    lower.set_xlabel("time from VDD up (us), EN at 0.1 us")
    lower.set_xlim(start * 1e6, stop * 1e6)
    lower.grid(linewidth=0.3)

    plot_common.finish(figure, "VLO as VHI rises after VDD and EN, VHI at 4.75 V marked, 3.465 V in red",
                       run, "tools/plot_vhi_late.py", path)


def main(argv=None):
    return plot_common.paired_main(argv, __doc__, "plot_vhi_late", "CORNER=FILE",
                                   "vhi_late.txt of the vhi_late bench: time, VLO, VHI, EN", read_corners, plot)


if __name__ == "__main__":
    sys.exit(main())
