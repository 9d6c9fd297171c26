"""Tests of tools/plot_static_temp.py."""

import subprocess
import sys

import pytest

import plot_static_temp
from plot_common import PlotError
from test_plot_common import write_cells

TEMPERATURES = (-40.0, -15.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)


def vlo(row, temperature):
    return 3.300 - 2e-5 * (temperature - 27) + (0.005 if row == "static_4ma" else 0.0)


def write_sweep(spec, temperatures=TEMPERATURES, echo_error=0.0):
    """Write values.csv and the run folders of a temperature sweep, each figure printed twice."""
    lines = ["row,where,value,unit,netlist"]
    for row in ("static_zero_load", "static_4ma"):
        for temperature in temperatures:
            value = vlo(row, temperature)
            lines.append(f"{row},tt temp={temperature:.1f},{value:.6f},V,schematic")
            lines.append(f"{row},tt temp={temperature:.1f},{value + echo_error:.5f},V,schematic")
    lines.append("active_power,tt,1.6,mW,schematic")
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for temperature in temperatures:
        folder = write_cells(spec / "static" / f"tt_temp_{temperature:.1f}")
        (folder / "run.sp").write_text(f"* run\n.temp {temperature:.1f}\n.param vdd=1.8\n.param vhi=5.0\n")
    return spec


def test_reads_the_sweep(tmp_path):
    print("reading VLO at eight temperatures and both loads")
    values = plot_static_temp.read_values(write_sweep(tmp_path) / "values.csv", "tt")
    assert sorted(values["static_zero_load"]) == list(TEMPERATURES)
    assert values["static_zero_load"][-40.0] == pytest.approx(3.30134)
    assert values["static_4ma"][125.0] == pytest.approx(3.30304)


def test_writes_a_small_png(tmp_path):
    print("plotting the sweep into a PNG under 100 kB")
    png = tmp_path / "static.png"
    code = plot_static_temp.main([str(write_sweep(tmp_path / "spec")), "--plot", str(png), "--run", "test"])
    assert code == 0
    assert 1000 < png.stat().st_size < 100_000


@pytest.mark.parametrize("temperatures, echo_error, message", [
    (TEMPERATURES[:6], 0.0, "at 6 temperatures, needs at least 7"),
    (TEMPERATURES, 0.01, "printed as both"),
])
def test_wrong_sweep_fails(tmp_path, temperatures, echo_error, message):
    print(f"reading a sweep that must fail with '{message}'")
    with pytest.raises(PlotError, match=message):
        plot_static_temp.read_values(write_sweep(tmp_path, temperatures, echo_error) / "values.csv", "tt")


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("row;where;value\n", "garbled table"),
    ("row,where,value,unit,netlist\nstatic_4ma,tt temp=27.0,3.3x,V,schematic\n", "is not a number"),
    ("row,where,value,unit,netlist\nstatic_4ma,ss_cold,3.3,V,schematic\n", "not a run at tt"),
])
def test_bad_table_fails(tmp_path, text, message):
    print(f"reading a bad values.csv, expecting '{message}'")
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plot_static_temp.read_values(path, "tt")


def test_script_fails_cleanly_on_missing_run_folder(tmp_path):
    print("running the script on a sweep with a run folder missing")
    spec = write_sweep(tmp_path / "spec")
    (spec / "static" / "tt_temp_50.0" / "cells.spice").unlink()
    (spec / "static" / "tt_temp_50.0" / "run.sp").unlink()
    (spec / "static" / "tt_temp_50.0").rmdir()
    result = subprocess.run([sys.executable, plot_static_temp.__file__, str(spec),
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "tt_temp_50.0: no such run folder" in result.stderr
