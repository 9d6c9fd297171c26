"""Reader of ngspice wrdata records."""

import numpy as np


class RecordError(Exception):
    pass


def read_record(path, columns):
    """Return one array per name in columns from a wrdata file written with
    wr_singlescale, the first column being time."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file")
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})")
    if not lines:
        raise RecordError(f"{path}: empty file")

    # skip the vector names written by wr_vecnames
    try:
        [float(word) for word in lines[0]]
    except ValueError:
        lines = lines[1:]
    if not lines:
        raise RecordError(f"{path}: header only, no samples")

    widths = {len(line) for line in lines}
    if len(widths) != 1:
        raise RecordError(f"{path}: garbled record (rows of unequal length)")
    if widths != {len(columns)}:
        raise RecordError(f"{path}: expected {len(columns)} columns ({', '.join(columns)}), "
                          f"found {widths.pop()}; write the record with wr_singlescale")
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise RecordError(f"{path}: garbled record (a value is not a number)")
    if len(rows) < 4:
        raise RecordError(f"{path}: only {len(rows)} samples")
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: record holds nan or inf")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return tuple(rows.T)


def find_edges(time, signal):
    """Return the times at which signal crosses half its maximum, and
    whether each crossing is a rising one."""
    level = signal.max() / 2
    if level <= 0:
        return np.array([]), np.array([], dtype=bool)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]
