#!/usr/bin/env python3
"""VLO and EN through a wake-up from sleep."""

import argparse
import pathlib
import sys

import numpy as np

import plot_common
import wrdata
from plot_common import PlotError
from wrdata import RecordError

BAND_V = 0.020
FINAL_S = 7.9e-6
SHOWN_S = 600e-9


def read_record(path):
    """Return time, VLO and EN from the wake-up bench's record, with EN rising once."""
    time, vlo, en = wrdata.read_record(path, ("time", "VLO", "EN"))
    edges, rising = wrdata.find_edges(time, en)
    if len(edges) == 0 or not rising[0]:
        raise PlotError(f"{path}: EN does not rise")
    if time[-1] < FINAL_S:
        raise PlotError(f"{path}: record ends at {time[-1] * 1e9:.0f} ns, "
                        f"before {FINAL_S * 1e9:.0f} ns")
    return time, vlo, en


def plot(path, time, vlo, en, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.8),
                                          gridspec_kw={"height_ratios": [3, 1]})
    shown = time <= SHOWN_S

    # draw VLO with the 20 mV band around its value 7.8 us after EN
    final = np.interp(FINAL_S, time, vlo)
    upper.axhspan(final - BAND_V, final + BAND_V, color="tab:green", alpha=0.15,
                  label=f"±{BAND_V * 1e3:.0f} mV around VLO at {FINAL_S * 1e6:.1f} us")
    upper.plot(time[shown] * 1e9, vlo[shown], linewidth=0.9, label="VLO")
    upper.set_ylabel("VLO (V)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(linewidth=0.3)
    lower.plot(time[shown] * 1e9, en[shown], linewidth=0.9, color="black")
    lower.set_ylabel("EN (V)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(0, SHOWN_S * 1e9)
    lower.grid(linewidth=0.3)

    plot_common.finish(figure, "Wake-up from sleep, no load", run, "tools/plot_wakeup.py", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wakeup_wave.txt: time, v(vlo_a), v(en_a)")
    parser.add_argument("--plot", metavar="FILE", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, for the title")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.record}")
        time, vlo, en = read_record(arguments.record)
        plot_common.require_extracted_core(pathlib.Path(arguments.record).parent)
        plot(arguments.plot, time, vlo, en, arguments.run)
    except (RecordError, PlotError) as error:
        print(f"plot_wakeup: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
