#!/usr/bin/env python3
"""Plot the columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) against time."""
import argparse
import sys

import numpy as np


def read_wave(path):
    """Return (names, time, columns) from a wrdata file with one header line."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if len(header) < 2 or data.size == 0 or data.shape[1] != len(header):
        raise ValueError(f"{path}: expected a header and {len(header)} columns of numbers")
    return header[1:], data[:, 0], data[:, 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        names, time, columns = read_wave(args.wave)
    except ValueError as error:
        print(f"plot_wave: error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw one panel a signal
    figure, axes = plt.subplots(len(names), 1, figsize=(7, 1.8 * len(names) + 0.6), sharex=True)
    axes = np.atleast_1d(axes)
    for axis, name, column in zip(axes, names, columns.T):
        axis.plot(time * 1e6, column, linewidth=0.8)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
