#!/usr/bin/env python3
"""Loop gain and phase at the FB break."""

import pathlib
import sys

import numpy as np

import plot_common
import wrdata
from plot_common import PlotError


def read_record(path):
    """Return frequency, |T| in dB and the phase of T in degrees, with one 0 dB crossing
    on the way down."""
    frequency, gain_db, phase_deg = wrdata.read_record(path, ("frequency", "T dB", "T phase"))
    if frequency[0] <= 0:
        raise PlotError(f"{path}: frequency starts at {frequency[0]:g} Hz")
    if not (gain_db[0] > 0 > gain_db[-1]):
        raise PlotError(f"{path}: the gain does not fall through 0 dB "
                        f"({gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)")
    return frequency, gain_db, phase_deg


def crossover(frequency, gain_db):
    """First frequency at which the gain falls through 0 dB, interpolated on log f."""
    k = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0][0]
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    return 10 ** (np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k]))


def read_loads(pairs):
    """Return {label: record} from LABEL=FILE pairs."""
    records = {}
    for pair in pairs:
        label, separator, path = pair.partition("=")
        if not separator or not label or not path:
            raise PlotError(f"{pair}: expected LABEL=FILE")
        records[label] = read_record(path)
        plot_common.require_extracted_core(pathlib.Path(path).parent)
    return records


def plot(path, records, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2))

    # draw each load, with its crossover marked on both panels
    for label, (frequency, gain_db, phase_deg) in records.items():
        line, = upper.semilogx(frequency, gain_db, linewidth=0.9, label=label)
        lower.semilogx(frequency, phase_deg, linewidth=0.9, color=line.get_color())
        at = crossover(frequency, gain_db)
        upper.plot(at, 0, "o", markersize=4, color=line.get_color())
        lower.plot(at, np.interp(np.log10(at), np.log10(frequency), phase_deg), "o",
                   markersize=4, color=line.get_color())
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("|T| (dB)")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(which="both", linewidth=0.3)
    lower.axhline(-180, color="grey", linewidth=0.5, linestyle="--")
    lower.set_ylabel("phase of T (degrees)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(which="both", linewidth=0.3)

    plot_common.finish(figure, "Return ratio T at the FB break, crossover marked", run, "tools/plot_loop.py", path)


def main(argv=None):
    return plot_common.paired_main(argv, __doc__, "plot_loop", "LABEL=FILE",
                                   "loop_fb_LOAD.txt of the loop bench: frequency, db(T), phase of T", read_loads, plot)


if __name__ == "__main__":
    sys.exit(main())
