"""Block runs of the hoisink model: ngspice, records and netlist."""

import pathlib
import re
import subprocess
import sys

import numpy as np

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


class BlockError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_ngspice(deck_path, timeout_s=1800):
    """Run one deck in batch mode in its own folder and return its output."""
    deck_path = pathlib.Path(deck_path)
    log(f"running ngspice on {deck_path.name}")
    # Keep stderr apart, since its notes can land inside a figure that stdout is printing.
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            timeout=timeout_s)
    deck_path.with_suffix(".log").write_text(result.stdout + "\n* stderr\n" + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{deck_path.name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + "\n" + result.stderr).splitlines():
        lower = line.lower()
        if lower.startswith("error") or "singular matrix" in lower or "timestep too small" in lower:
            raise BlockError(f"{deck_path.name}: {line.strip()}")
    return result.stdout


def printed_figures(output):
    """Every 'name = number' line of an ngspice run, by name."""
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockError(f"garbled figure: {line.strip()}")
    return figures


def need(figures, name):
    if name not in figures:
        raise BlockError(f"figure {name} is missing from the run")
    value = figures[name]
    if not np.isfinite(value):
        raise BlockError(f"figure {name} is {value}")
    return value


def read_columns(path, count):
    """Columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockError(f"{path.name}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 0:
                continue
            raise BlockError(f"{path.name}: garbled line {number + 1}")
        if count is None:
            count = len(values)
        if len(values) != count:
            raise BlockError(f"{path.name}: line {number + 1} has {len(values)} columns, "
                             f"expected {count}")
        rows.append(values)
    if len(rows) < 4:
        raise BlockError(f"{path.name}: only {len(rows)} samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path.name}: record holds nan or inf")
    return table.T


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise BlockError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_lines(netlist_text, name):
    """Element lines of one subcircuit, comments and continuations joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        lower = line.lower().split()
        if not lower:
            continue
        if lower[0] == ".subckt" and len(lower) > 1 and lower[1] == name.lower():
            inside = True
            continue
        if inside and lower[0] == ".ends":
            return lines
        if inside and lower[0].startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif inside and not lower[0].startswith("*"):
            lines.append(line)
    if inside:
        raise BlockError(f"subcircuit {name} has no .ends")
    raise BlockError(f"subcircuit {name} is not in the netlist")


def mim_instance(netlist_text, subckt, first, second):
    """Name of the one MIM instance between two nodes of a subcircuit, as its netlist spells it."""
    found = []
    for line in subckt_lines(netlist_text, subckt):
        words = line.split()
        if MIM_MODEL in (word.lower() for word in words) and {word.lower() for word in words[1:3]} == {
                first.lower(), second.lower()}:
            found.append(words[0])
    if len(found) != 1:
        raise BlockError(f"{len(found)} MIM instances between {first} and {second} in {subckt}, not one")
    return found[0]


def node_capacitors(netlist_text, subckt, node):
    """MIM units (width, length, count) and plain capacitance on one node of a subcircuit."""
    units, plain_f = {}, 0.0
    for line in subckt_lines(netlist_text, subckt):
        words = line.split()
        terminals = [word.lower() for word in words[1:3]]
        if node.lower() not in terminals:
            continue
        if MIM_MODEL in (word.lower() for word in words):
            keys = dict(word.lower().split("=", 1) for word in words if "=" in word)
            size = (spice_number(keys["w"]), spice_number(keys["l"]))
            units[size] = units.get(size, 0) + spice_number(keys.get("m", "1"))
        elif words[0].lower().startswith("c") and len(words) >= 4:
            plain_f += spice_number(words[3])
    if not units and plain_f == 0.0:
        raise BlockError(f"no capacitor on {node} in {subckt}")
    return units, plain_f
