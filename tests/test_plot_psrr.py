"""Tests of tools/plot_psrr.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_psrr
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError


def write_psrr(folder, vhi_dip_hz=1e6, vhi_floor_db=30.0, vdd_dip_hz=3e6, vdd_floor_db=40.0,
               start_hz=1e4):
    """Write rejection curves with a V-shaped dip to a floor at a given frequency, 50 points a decade."""
    write_cells(folder)
    frequency = np.logspace(np.log10(start_hz), 7, int(round(50 * (7 - np.log10(start_hz)))) + 1)

    def dip(at_hz, floor_db):
        return floor_db + 20 * np.abs(np.log10(frequency / at_hz))

    lines = [" frequency vhi_real vdd_real"]
    lines += [f" {f:.10e} {a:.10e} {b:.10e}" for f, a, b in
              zip(frequency, dip(vhi_dip_hz, vhi_floor_db), dip(vdd_dip_hz, vdd_floor_db))]
    path = folder / "psrr_curves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_worst_known_answer(tmp_path):
    print("finding a 30 dB floor at 1 MHz on VHI and a 40 dB floor at 3 MHz on VDD")
    frequency, vhi_db, vdd_db = plot_psrr.read_record(write_psrr(tmp_path))
    least_db, at_hz = plot_psrr.worst(frequency, vhi_db)
    assert least_db == pytest.approx(30.0, abs=1e-6)
    assert at_hz == pytest.approx(1e6, rel=1e-6)
    least_db, at_hz = plot_psrr.worst(frequency, vdd_db)
    assert least_db == pytest.approx(40.0 + 20 * abs(np.log10(at_hz / 3e6)), abs=1e-6)
    assert at_hz == pytest.approx(3e6, rel=0.03)


@pytest.mark.parametrize("first, second", [(30.0, 36.0), (36.0, 30.0)])
def test_worst_is_the_least_in_both_orders(tmp_path, first, second):
    print(f"picking the least of two dips, {first} dB at 100 kHz and {second} dB at 1 MHz")
    frequency = np.logspace(4, 7, 151)
    rejection_db = np.minimum(first + 20 * np.abs(np.log10(frequency / 1e5)),
                              second + 20 * np.abs(np.log10(frequency / 1e6)))
    least_db, at_hz = plot_psrr.worst(frequency, rejection_db)
    assert least_db == pytest.approx(min(first, second), abs=1e-6)
    assert at_hz == pytest.approx(1e5 if first < second else 1e6, rel=1e-6)


def test_columns_are_not_swapped(tmp_path):
    print("reading VHI from the second column and VDD from the third")
    frequency, vhi_db, vdd_db = plot_psrr.read_record(
        write_psrr(tmp_path, vhi_floor_db=20.0, vdd_floor_db=60.0))
    assert plot_psrr.worst(frequency, vhi_db)[0] == pytest.approx(20.0, abs=1e-6)
    assert plot_psrr.worst(frequency, vdd_db)[0] > 59.9


def test_writes_a_small_png(tmp_path):
    print("plotting three corners into a PNG under 100 kB")
    png = tmp_path / "psrr.png"
    pairs = [f"{corner}={write_psrr(tmp_path / corner, vhi_floor_db=floor)}"
             for corner, floor in (("tt", 30.0), ("ss_cold", 31.0), ("ff_hot", 29.0))]
    code = plot_psrr.main(pairs + ["--plot", str(png), "--run", "test"])
    assert code == 0
    assert 1000 < png.stat().st_size < 100_000


def test_short_band_fails(tmp_path):
    print("reading curves that start at 100 kHz")
    with pytest.raises(PlotError, match="the band is"):
        plot_psrr.read_record(write_psrr(tmp_path, start_hz=1e5))


def test_schematic_run_fails(tmp_path):
    print("reading curves of a run with the stage and sink from the schematic")
    path = write_psrr(tmp_path)
    write_cells(tmp_path, extracted=())
    with pytest.raises(PlotError, match="simulated from the schematic"):
        plot_psrr.read_corners([f"tt={path}"])


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" frequency vhi_real vdd_real\n1e4 50 60\n2e4 49 60 1\n3e4 48 60\n1e7 40 55\n", "garbled"),
    (" frequency vhi_real vdd_real\n1e4 50 60\n2e4 49\n3e4 48 60\n1e7 40 55\n", "garbled"),
    (" frequency vhi_real\n1e4 50\n2e4 49\n3e4 48\n1e7 40\n", "expected 3 columns"),
    (" frequency vhi_real vdd_real\n1e4 50 60\n2e4 nan 60\n3e4 48 60\n1e7 40 55\n", "nan or inf"),
])
def test_bad_record_fails(tmp_path, text, message):
    print(f"reading a bad PSRR record, expecting '{message}'")
    path = tmp_path / "psrr_curves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        plot_psrr.read_record(path)


def test_bad_pair_fails(tmp_path):
    print("reading a pair without a corner name, and a corner given twice")
    with pytest.raises(PlotError, match="expected CORNER=FILE"):
        plot_psrr.read_corners([str(write_psrr(tmp_path))])
    path = write_psrr(tmp_path)
    with pytest.raises(PlotError, match="given twice"):
        plot_psrr.read_corners([f"tt={path}", f"tt={path}"])


def test_script_fails_cleanly_on_missing_record(tmp_path):
    print("running the script on a missing record")
    result = subprocess.run([sys.executable, plot_psrr.__file__, f"tt={tmp_path / 'none.txt'}",
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_psrr: error:" in result.stderr
