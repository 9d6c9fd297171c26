#!/usr/bin/env python3
"""gm/ID and FO4 delay tables for the SKY130 devices"""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

LIBRARY_PATH = ("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = os.path.join(root, *LIBRARY_PATH)
    if not os.path.isfile(path):
        raise SimulationError(f"no kit library at {path}")
    return path

# process, temperature, 1.8 V supply, 5 V supply
CORNERS = {
    "tt": ("tt", 27, 1.8, 5.0),
    "ss_cold": ("ss", -40, 1.71, 4.75),
    "ff_hot": ("ff", 125, 1.89, 5.25),
}

# polarity, largest |VGS|, fixed |VDS|, lengths in um
DEVICES = {
    "nfet_01v8": (1, 1.8, 0.9, (0.15, 0.5, 1.0)),
    "pfet_01v8": (-1, 1.8, 0.9, (0.15, 0.5, 1.0)),
    "nfet_g5v0d10v5": (1, 5.0, 2.5, (0.5, 1.0, 2.0)),
    "pfet_g5v0d10v5": (-1, 5.0, 2.5, (0.5, 1.0, 2.0)),
}
WIDTH = 10.0
SWEEP_STEP = 0.004

# inverter unit widths and length: nfet W, pfet W, L
INVERTERS = {
    "inv_01v8": ("01v8", 1.0, 2.0, 0.15),
    "inv_g5v0d10v5": ("g5v0d10v5", 2.0, 4.0, 0.5),
}
STAGE_SCALES = (1, 4, 16, 64)
EDGE_TIME = 50e-12
PULSE_START = 0.5e-9
PULSE_WIDTH = 3e-9
STOP_TIME = 7e-9


class SimulationError(RuntimeError):
    pass


def derivative(x, y):
    """Second-order finite difference dy/dx on a possibly uneven grid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("derivative needs two equal vectors of at least 3 points")
    if np.any(np.diff(x) <= 0):
        raise ValueError("derivative needs a strictly increasing x")
    return np.gradient(y, x, edge_order=2)


def gm_over_id(vgs, current):
    """gm/ID in 1/V from |ID| against |VGS|; nan where the current is zero."""
    current = np.abs(np.asarray(current, dtype=float))
    gm = derivative(vgs, current)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, gm / current, np.nan)
    return gm, ratio


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and one array per requested vector name, and
    raises SimulationError when the file is missing, short or garbled.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no ngspice output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise SimulationError(f"{path}: too few lines")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path}: vectors {missing} not in header")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: non-numeric data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    return data[:, 0], [columns[name] for name in names]


def crossing_time(time_s, voltage, level, rising, after=0.0):
    """Time of the first crossing of level in the given direction after a time."""
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    below = voltage < level
    if rising:
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    hits = hits[time_s[hits + 1] > after]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise SimulationError(f"no {edge} crossing of {level:.3g} V after {after:.3g} s")
    k = hits[0]
    fraction = (level - voltage[k]) / (voltage[k + 1] - voltage[k])
    return time_s[k] + fraction * (time_s[k + 1] - time_s[k])


def inverter_delays(time_s, node_in, node_out, supply):
    """Falling and rising output delays of an inverting stage at half supply."""
    half = supply / 2
    in_rise = crossing_time(time_s, node_in, half, rising=True)
    out_fall = crossing_time(time_s, node_out, half, rising=False, after=in_rise)
    in_fall = crossing_time(time_s, node_in, half, rising=False)
    out_rise = crossing_time(time_s, node_out, half, rising=True, after=in_fall)
    return out_fall - in_rise, out_rise - in_fall


def mos(name, drain, gate, source, body, device, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"L={length:g} W={width:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def probe(instance, device, quantity):
    return f"@m.x{instance}.msky130_fd_pr__{device}[{quantity}]"


def instance_name(device, length):
    return f"{device}_l{length:g}".replace(".", "p")


def build_deck(corner):
    process, temp, vdd_low, vdd_high = CORNERS[corner]
    lines = [f"gm/ID and delay characterisation at {corner}",
             f".lib {kit_library()} {process}",
             f".options temp={temp}",
             "",
             "* gm/ID sweep, every gate follows one 0 to 1 control",
             "VSWEEP sweep 0 0"]
    probes = []
    for device, (polarity, vgs_max, vds, lengths) in DEVICES.items():
        gate = f"g_{device}"
        drain = f"d_{device}"
        lines.append(f"E{device} {gate} 0 sweep 0 {polarity * vgs_max:g}")
        lines.append(f"V{device} {drain} 0 {polarity * vds:g}")
        for length in lengths:
            name = instance_name(device, length)
            lines.append(mos(name, drain, gate, "0", "0", device, WIDTH, length))
            probes += [probe(name.lower(), device, q) for q in ("id", "gds", "cgg")]

    lines += ["", "* FO4 chains of repeated unit inverters, stage 2 is the one timed"]
    supplies = {"01v8": vdd_low, "g5v0d10v5": vdd_high}
    for family, (kind, wn, wp, length) in INVERTERS.items():
        supply = supplies[kind]
        rail = f"vdd_{family}"
        lines.append(f"V{family} {rail} 0 {supply:g}")
        lines.append(f"VIN_{family} {family}_0 0 PULSE(0 {supply:g} {PULSE_START:g} "
                     f"{EDGE_TIME:g} {EDGE_TIME:g} {PULSE_WIDTH:g} 1)")
        for stage, scale in enumerate(STAGE_SCALES, start=1):
            node_in = f"{family}_{stage - 1}"
            node_out = f"{family}_{stage}"
            for copy in range(scale):
                lines.append(mos(f"{family}_n{stage}_{copy}", node_out, node_in, "0", "0",
                                 f"nfet_{kind}", wn, length))
                lines.append(mos(f"{family}_p{stage}_{copy}", node_out, node_in, rail, rail,
                                 f"pfet_{kind}", wp, length))

    tran_nodes = [f"v({family}_{k})" for family in INVERTERS for k in (1, 2)]
    steps = int(round(1 / SWEEP_STEP))
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(probes),
              f"dc VSWEEP 0 1 {1 / steps:.6g}",
              f"wrdata gmid_{corner}.txt " + " ".join(probes),
              "destroy all",
              "save " + " ".join(tran_nodes),
              f"tran 2p {STOP_TIME:g} 0 2p",
              f"wrdata fo4_{corner}.txt " + " ".join(tran_nodes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path):
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck_path.name}: ngspice failed ({detail}), see {log_path}")


def gmid_rows(corner, sweep, columns):
    rows = []
    index = 0
    for device, (polarity, vgs_max, vds, lengths) in DEVICES.items():
        vgs = sweep * vgs_max
        for length in lengths:
            current, gds, cgg = columns[index:index + 3]
            index += 3
            current = np.abs(current)
            gm, ratio = gm_over_id(vgs, current)
            for k in range(1, len(vgs)):
                transit = gm[k] / (2 * math.pi * cgg[k]) if cgg[k] > 0 else float("nan")
                gain = gm[k] / gds[k] if gds[k] > 0 else float("nan")
                rows.append([device, corner, length, round(vgs[k], 4), current[k],
                             current[k] / WIDTH, gm[k], ratio[k], gds[k], gain,
                             cgg[k], transit, vds])
    return rows


GMID_HEADER = ["device", "corner", "l_um", "vgs_v", "id_a", "id_per_w_a_per_um", "gm_s",
               "gm_id_per_v", "gds_s", "gm_gds", "cgg_f", "ft_hz", "vds_v"]
DELAY_HEADER = ["inverter", "corner", "vdd_v", "tphl_ps", "tplh_ps", "fo4_ps"]


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by tools/gmid_tables.py\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def characterise(corner, folder):
    deck = folder / f"gmid_{corner}.sp"
    deck.write_text(build_deck(corner))
    started = time.monotonic()
    print(f"  ngspice {deck.name} ...", flush=True)
    run_ngspice(deck)
    print(f"  done in {time.monotonic() - started:.1f} s", flush=True)

    names = [p for d, (_, _, _, lengths) in DEVICES.items() for length in lengths
             for p in (probe(instance_name(d, length).lower(), d, q)
                       for q in ("id", "gds", "cgg"))]
    sweep, columns = read_wrdata(folder / f"gmid_{corner}.txt", names)
    gmid = gmid_rows(corner, sweep, columns)

    _, _, vdd_low, vdd_high = CORNERS[corner]
    supplies = {"01v8": vdd_low, "g5v0d10v5": vdd_high}
    tran_names = [f"v({family}_{k})" for family in INVERTERS for k in (1, 2)]
    time_s, waves = read_wrdata(folder / f"fo4_{corner}.txt", tran_names)
    delays = []
    for index, (family, (kind, *_)) in enumerate(INVERTERS.items()):
        supply = supplies[kind]
        fall, rise = inverter_delays(time_s, waves[2 * index], waves[2 * index + 1], supply)
        delays.append([family, corner, supply, fall * 1e12, rise * 1e12,
                       (fall + rise) / 2 * 1e12])
        print(f"  {family}: FO4 {delays[-1][-1]:.1f} ps at {supply:g} V", flush=True)
    return gmid, delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID and FO4 delay tables")
    parser.add_argument("folder", help="output folder for decks, logs and CSV tables")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot",
                        help="comma-separated corners (default: tt,ss_cold,ff_hot)")
    arguments = parser.parse_args(argv)

    corners = [c for c in arguments.corners.split(",") if c]
    unknown = [c for c in corners if c not in CORNERS]
    if unknown or not corners:
        print(f"error: unknown corners {unknown}", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    delays = []
    try:
        for corner in corners:
            print(f"corner {corner}", flush=True)
            gmid, corner_delays = characterise(corner, folder)
            delays += corner_delays
            for device in DEVICES:
                rows = [r for r in gmid if r[0] == device]
                if not rows or not any(np.isfinite(r[7]) for r in rows):
                    raise SimulationError(f"empty gm/ID table for {device} at {corner}")
                path = folder / f"gmid_{device}_{corner}.csv"
                write_table(path, GMID_HEADER, rows)
                print(f"  wrote {path} ({len(rows)} rows)", flush=True)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not delays:
        print("error: empty delay table", file=sys.stderr)
        return 1
    path = folder / "fo4_delay.csv"
    write_table(path, DELAY_HEADER, delays)
    print(f"wrote {path} ({len(delays)} rows)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
