#!/usr/bin/env python3
"""Static VLO against temperature, from a temperature sweep of the static bench."""

import argparse
import csv
import pathlib
import re
import sys

import plot_common
from plot_common import PlotError

ROWS = {"static_zero_load": "zero load", "static_4ma": "4 mA sink"}
LEAST_TEMPERATURES = 7
AGREE_V = 1e-4


def read_values(path, corner):
    """Return {row: {temperature: VLO}} from the values.csv that signoff sim leaves.

    Each figure is printed twice by the bench (meas and echo), so the two must agree.
    """
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file")
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise PlotError(f"{path}: garbled table (no row,where,value header)")

    values = {row: {} for row in ROWS}
    for number, line in enumerate(table[1:], start=2):
        if len(line) < 3:
            raise PlotError(f"{path}:{number}: garbled line")
        row, where, value = line[:3]
        if row not in ROWS:
            continue
        match = re.fullmatch(rf"{re.escape(corner)} temp=([-+0-9.]+)", where)
        if not match:
            raise PlotError(f"{path}:{number}: '{where}' is not a run at {corner} with a temperature")
        try:
            temperature, volts = float(match.group(1)), float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: '{value}' is not a number")
        known = values[row].setdefault(temperature, volts)
        if abs(known - volts) > AGREE_V:
            raise PlotError(f"{path}:{number}: {row} at {temperature:g} C printed as both "
                            f"{known} and {volts}")

    for row, points in values.items():
        if len(points) < LEAST_TEMPERATURES:
            raise PlotError(f"{path}: {row} at {len(points)} temperatures, "
                            f"needs at least {LEAST_TEMPERATURES}")
    if len({tuple(sorted(points)) for points in values.values()}) != 1:
        raise PlotError(f"{path}: the rows were run at different temperatures")
    return values


def run_folders(spec_dir, corner, temperatures):
    """Return the run folder of each temperature, as signoff names them."""
    folders = []
    for temperature in temperatures:
        folder = pathlib.Path(spec_dir) / "static" / f"{corner}_temp_{temperature:.1f}"
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such run folder")
        folders.append(folder)
    return folders


def plot(path, values, supplies, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.2))
    for row, label in ROWS.items():
        temperatures = sorted(values[row])
        axis.plot(temperatures, [values[row][t] for t in temperatures], "o-",
                  markersize=4, linewidth=0.9, label=label)
    axis.axhline(3.300, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xticks(sorted(values["static_zero_load"]))
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("VLO (V)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(linewidth=0.3)

    plot_common.finish(figure, f"Static VLO against temperature, {supplies}", run, "tools/plot_static_temp.py", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", help="the spec folder of the sweep, with values.csv")
    parser.add_argument("--corner", default="tt", help="the corner that was swept")
    parser.add_argument("--plot", metavar="FILE", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run, for the title")
    arguments = parser.parse_args(argv)

    try:
        table = pathlib.Path(arguments.spec_dir) / "values.csv"
        print(f"reading {table}")
        values = read_values(table, arguments.corner)
        temperatures = sorted(next(iter(values.values())))
        print(f"{len(temperatures)} temperatures from {temperatures[0]:g} to {temperatures[-1]:g} C")

        # check the netlist and supplies of every run
        supplies = set()
        for folder in run_folders(arguments.spec_dir, arguments.corner, temperatures):
            plot_common.require_extracted_core(folder)
            parameters = plot_common.run_parameters(folder)
            supplies.add((parameters.get("vdd"), parameters.get("vhi")))
        if len(supplies) != 1 or None in next(iter(supplies)):
            raise PlotError(f"{arguments.spec_dir}: the runs differ in VDD or VHI, or lack them")
        vdd, vhi = supplies.pop()
        plot(arguments.plot, values, f"{arguments.corner}, VDD {vdd:g} V, VHI {vhi:g} V",
             arguments.run)
    except PlotError as error:
        print(f"plot_static_temp: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
