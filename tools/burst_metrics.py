#!/usr/bin/env python3
"""VLO burst figures from an ngspice wrdata record."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import RecordError, find_edges

TARGET_V = 3.300
BAND_V = 0.020
PRE_BURST_S = 20e-9
SETTLE_SAMPLE_S = 10e-9
TAIL_S = 100e-9


class BurstError(RecordError):
    pass


def read_record(path):
    return wrdata.read_record(path, ("time", "VLO", "IN"))


def interpolate(time, signal, at):
    return np.interp(at, time, signal)


def window_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([interpolate(time, signal, start)], signal[inside],
                        [interpolate(time, signal, stop)]))
    return np.trapezoid(y, t) / (stop - start)


def band_entry(time, outside, k, reference, signal):
    """Time at which the signal enters the band between samples k and k + 1."""
    if not outside[k]:
        return time[k]
    error = signal[k] - reference
    edge = reference + np.sign(error) * BAND_V
    step = signal[k + 1] - signal[k]
    fraction = (edge - signal[k]) / step if step else 1.0
    return time[k] + np.clip(fraction, 0.0, 1.0) * (time[k + 1] - time[k])


def recovery(time, vlo, reference, edge, window_end):
    """Time from an edge until VLO stays within the band to window_end.

    Returns (seconds, returned) where returned is False when VLO never comes
    back into the band before the record ends.
    """
    outside = np.abs(vlo - reference) > BAND_V
    in_window = (time >= edge) & (time <= window_end)
    index = np.nonzero(in_window)[0]
    at_end = abs(interpolate(time, vlo, window_end) - reference) > BAND_V

    if not at_end:
        late = index[outside[index]]
        if len(late) == 0:
            return 0.0, True
        k = late[-1]
        return band_entry(time, outside, k, reference, vlo) - edge, True

    # still outside at the window end: look for the first return after it
    after = np.nonzero((time > window_end) & ~outside)[0]
    if len(after) == 0:
        return time[-1] - edge, False
    k = after[0] - 1
    return band_entry(time, outside, k, reference, vlo) - edge, True


def metrics(time, vlo, vin):
    edges, rising = find_edges(time, vin)
    if len(edges) == 0:
        raise BurstError("no edges found in the IN column")
    first, last = edges[0], edges[-1]
    if first - PRE_BURST_S < time[0]:
        raise BurstError(f"record starts {(first - time[0]) * 1e9:.1f} ns before the "
                         f"first edge, needs {PRE_BURST_S * 1e9:.0f} ns")
    if time[-1] < last + TAIL_S:
        raise BurstError(f"record ends {(time[-1] - last) * 1e9:.1f} ns after the "
                         f"last edge, needs {TAIL_S * 1e9:.0f} ns")

    reference = window_mean(time, vlo, first - PRE_BURST_S, first)

    # take the excursions over the burst and its tail
    burst = (time >= first) & (time <= last + TAIL_S)
    excursion = vlo[burst] - reference
    overshoot = max(excursion.max(), 0.0)
    undershoot = max(-excursion.min(), 0.0)

    # sample VLO before every rising edge
    if not rising.any():
        raise BurstError("no rising edge in the IN column")
    settled = [abs(interpolate(time, vlo, edge - SETTLE_SAMPLE_S) - TARGET_V)
               for edge in edges[rising]]

    # time every edge up to the next one, the last to the record end
    ends = list(edges[1:]) + [time[-1]]
    recoveries = []
    lost = []
    for edge, window_end in zip(edges, ends):
        seconds, returned = recovery(time, vlo, reference, edge, window_end)
        recoveries.append(seconds)
        if not returned:
            lost.append(edge)

    return {
        "pre_burst_v": reference,
        "edges": len(edges),
        "overshoot_mv": overshoot * 1e3,
        "undershoot_mv": undershoot * 1e3,
        "settled_err_mv": max(settled) * 1e3,
        "recovery_ns": max(recoveries) * 1e9,
        "lost_edges_ns": [edge * 1e9 for edge in lost],
    }


def plot(path, time, vlo, vin):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time * 1e9, vlo, linewidth=0.8)
    upper.axhline(TARGET_V, color="grey", linewidth=0.5)
    upper.set_ylabel("VLO (V)")
    lower.plot(time * 1e9, vin, linewidth=0.8, color="tab:orange")
    lower.set_ylabel("IN (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file: time, v(vlo), v(in1)")
    parser.add_argument("--plot", metavar="FILE", help="write VLO and IN to a PNG")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.record}", file=sys.stderr)
        time, vlo, vin = read_record(arguments.record)
        result = metrics(time, vlo, vin)
    except RecordError as error:
        print(f"burst_metrics: error: {error}", file=sys.stderr)
        return 1

    print(f"{result['edges']} edges, pre-burst VLO {result['pre_burst_v']:.4f} V",
          file=sys.stderr)
    for edge in result["lost_edges_ns"]:
        print(f"recovery: VLO never returns within {BAND_V * 1e3:.0f} mV after the "
              f"edge at {edge:.1f} ns, figure runs to the end of the record")
    for name in ("overshoot_mv", "undershoot_mv", "settled_err_mv", "recovery_ns"):
        print(f"{name} = {result[name]:.3f}")

    if arguments.plot:
        plot(arguments.plot, time, vlo, vin)
        print(f"wrote {arguments.plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
