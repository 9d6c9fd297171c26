#!/usr/bin/env python3
"""VLO current profile of the hoisink load fixture."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import RecordError, find_edges

PEAK_LEVEL_A = 6e-3
PLATEAU_START_S = 2e-9
PLATEAU_STOP_S = 20e-9
EDGE_WINDOW_S = 50e-9
FALL_MEAN_S = 20e-9


class ProfileError(RecordError):
    pass


def read_record(path):
    return wrdata.read_record(path, ("time", "VLO current", "IN"))


def clip(time, signal, start, stop):
    """Samples between start and stop, with interpolated end points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return t, y


def time_above(t, y, level):
    """Total time for which the piecewise-linear y is above level."""
    low, high = y[:-1] - level, y[1:] - level
    span = np.diff(t)
    both = (low > 0) & (high > 0)
    total = span[both].sum()
    cross = (low > 0) != (high > 0)
    part = np.where(low[cross] > 0, low[cross], high[cross])
    total += (span[cross] * part / np.abs(high[cross] - low[cross])).sum()
    return total


def last_fall(t, y, level):
    """Last instant at which y falls through level, or None."""
    above = y > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    k = index[-1]
    return t[k] + (y[k] - level) / (y[k] - y[k + 1]) * (t[k + 1] - t[k])


def rising_profile(time, current, edge, stop):
    t, y = clip(time, current, edge, stop)
    t_plateau, y_plateau = clip(time, current, edge + PLATEAU_START_S,
                                edge + PLATEAU_STOP_S)
    plateau = np.trapezoid(y_plateau, t_plateau) / (PLATEAU_STOP_S - PLATEAU_START_S)
    end = last_fall(t, y, plateau / 2) if plateau > 0 else None
    if end is None:
        raise ProfileError(f"current after the edge at {edge * 1e9:.1f} ns never "
                           f"falls below half its plateau")
    return {
        "edge_ns": edge * 1e9,
        "i_peak_ma": y.max() * 1e3,
        "t_peak_ns": time_above(t, y, PEAK_LEVEL_A) * 1e9,
        "i_plateau_ma": plateau * 1e3,
        "plateau_ns": (end - edge - PLATEAU_START_S) * 1e9,
        "q_edge_pc": np.trapezoid(y, t) * 1e12,
    }


def profile(time, current, vin):
    edges, rising = find_edges(time, vin)
    if len(edges) == 0:
        raise ProfileError("no edges found in the IN column")
    stops = np.minimum(np.append(edges[1:], np.inf), edges + EDGE_WINDOW_S)
    complete = stops <= time[-1]

    # keep the rising edge that dumps the most charge
    profiles = [rising_profile(time, current, edge, stop)
                for edge, stop, up, whole in zip(edges, stops, rising, complete)
                if up and whole]
    if not profiles:
        raise ProfileError(f"no rising edge with {EDGE_WINDOW_S * 1e9:.0f} ns "
                           f"of record after it")
    result = max(profiles, key=lambda item: item["q_edge_pc"])
    result["rising_edges"] = len(profiles)

    # take the worst falling edge
    peaks, means = [], []
    for edge, stop, up, whole in zip(edges, stops, rising, complete):
        if up or not whole:
            continue
        t, y = clip(time, current, edge, stop)
        peaks.append(y.max())
        t, y = clip(time, current, edge, edge + FALL_MEAN_S)
        means.append(np.trapezoid(y, t) / FALL_MEAN_S)
    if not peaks:
        raise ProfileError("no falling edge with enough record after it")
    result["falling_edges"] = len(peaks)
    result["i_fall_ma"] = max(peaks) * 1e3
    result["i_fall_avg_ma"] = max(means) * 1e3
    return result


def plot(path, time, current, vin, edge_ns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(8, 3.2))
    whole.plot(time * 1e9, current * 1e3, linewidth=0.8)
    whole.plot(time * 1e9, vin / vin.max(), linewidth=0.6, color="tab:orange",
               label="IN (scaled)")
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("current into VLO (mA)")
    whole.legend(loc="upper right", fontsize=7)
    near = (time * 1e9 >= edge_ns - 5) & (time * 1e9 <= edge_ns + 35)
    zoom.plot(time[near] * 1e9 - edge_ns, current[near] * 1e3, linewidth=0.9)
    zoom.axhline(PEAK_LEVEL_A * 1e3, color="grey", linewidth=0.5, linestyle="--")
    zoom.set_xlabel("time after rising edge (ns)")
    zoom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file: time, VLO current, v(in1)")
    parser.add_argument("--plot", metavar="FILE", help="write the current to a PNG")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.record}", file=sys.stderr)
        time, current, vin = read_record(arguments.record)
        result = profile(time, current, vin)
    except RecordError as error:
        print(f"load_profile: error: {error}", file=sys.stderr)
        return 1

    print(f"{result['rising_edges']} rising and {result['falling_edges']} falling "
          f"edges, reporting the edge at {result['edge_ns']:.1f} ns", file=sys.stderr)
    for name in ("i_peak_ma", "t_peak_ns", "i_plateau_ma", "plateau_ns", "q_edge_pc",
                 "i_fall_ma", "i_fall_avg_ma"):
        print(f"{name} = {result[name]:.3f}")

    if arguments.plot:
        plot(arguments.plot, time, current, vin, result["edge_ns"])
        print(f"wrote {arguments.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
