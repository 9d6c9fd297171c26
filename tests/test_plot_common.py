"""Tests of tools/plot_common.py."""

import pytest

import plot_common
from plot_common import PlotError

SCHEMATIC = ("hoisink_bias", "hoisink_ota", "hoisink_divider", "hoisink_decap")


def write_cells(folder, extracted=("hoisink_stage", "hoisink_sink")):
    """Write a cells.spice as signoff leaves it, with the named cells extracted."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench test"]
    for cell in ("hoisink_stage", "hoisink_sink") + SCHEMATIC:
        lines.append(f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}")
        lines += [f".subckt {cell} A B", "* inner comment", "R1 A B 1k", f".ends {cell}", ""]
    (folder / "cells.spice").write_text("\n".join(lines))
    return folder


def test_reads_which_cells_are_extracted(tmp_path):
    print("reading a cells.spice with the stage and sink extracted")
    cells = plot_common.netlist_of(write_cells(tmp_path))
    print(cells)
    assert cells == {"hoisink_stage": True, "hoisink_sink": True, "hoisink_bias": False,
                     "hoisink_ota": False, "hoisink_divider": False, "hoisink_decap": False}
    plot_common.require_extracted_core(tmp_path)


@pytest.mark.parametrize("extracted, message", [
    (("hoisink_stage",), "hoisink_sink simulated from the schematic"),
    (("hoisink_stage", "hoisink_sink", "hoisink_ota"), "hoisink_ota also extracted"),
])
def test_other_netlists_fail(tmp_path, extracted, message):
    print(f"checking a run with {', '.join(extracted)} extracted")
    with pytest.raises(PlotError, match=message):
        plot_common.require_extracted_core(write_cells(tmp_path, extracted))


def test_missing_cells_fail(tmp_path):
    print("checking a run folder without cells.spice")
    with pytest.raises(PlotError, match="no such file"):
        plot_common.require_extracted_core(tmp_path)


def test_garbled_cells_fail(tmp_path):
    print("checking a cells.spice that names no cell")
    (tmp_path / "cells.spice").write_text("R1 a b 1k\n\x00\x01 garbage\n")
    with pytest.raises(PlotError, match="names no cell"):
        plot_common.require_extracted_core(tmp_path)


def test_reads_run_parameters(tmp_path):
    print("reading the temperature and supplies of a run.sp")
    (tmp_path / "run.sp").write_text("* run at tt\n.temp -40.0\n.param vdd=1.8\n.param vhi=5.0\n")
    assert plot_common.run_parameters(tmp_path) == {"temp": -40.0, "vdd": 1.8, "vhi": 5.0}
