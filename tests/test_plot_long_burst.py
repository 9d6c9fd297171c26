"""Tests of tools/plot_long_burst.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_long_burst
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError

US = 1e-6


def write_long_burst(folder, burst_us=1.0, offset=0.0):
    """Write a record with IN high until 3 us, then 5 MHz for burst_us, then low, and VLO
    lifted 100 mV for 20 ns after every rising edge."""
    write_cells(folder)
    time = np.arange(2.5 * US, (3.5 + burst_us) * US, 0.5e-9)
    phase = (time - 3 * US) % (0.2 * US)
    during = (time >= 3 * US) & (time < (3 + burst_us) * US)
    vin = np.where(time < 3 * US, 1.8, np.where(during & (phase >= 0.1 * US), 1.8, 0.0))
    since_rise = phase - 0.1 * US
    vlo = 3.3 + offset + np.where(during & (since_rise >= 0) & (since_rise < 20e-9), 0.1, 0.0)
    lines = [" time v(vlo) v(in1)"] + [f" {t:.9e} {v:.6e} {i:.6e}" for t, v, i in zip(time, vlo, vin)]
    path = folder / "long_burst_wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_a_burst_of_known_length(tmp_path):
    print("reading a 1 us burst from 3 us, five rising edges")
    records = plot_long_burst.read_runs([f"tt:1={write_long_burst(tmp_path)}"])
    time, vlo, vin = records[("tt", 1.0)]
    start, end = plot_long_burst.burst_span(time, vin)
    assert start == pytest.approx(3 * US, abs=1e-9)
    assert end == pytest.approx(4 * US, abs=1e-9)
    assert vlo.max() == pytest.approx(3.4)


@pytest.mark.parametrize("written, labelled", [(1.0, 2.0), (2.0, 1.0), (1.0, 0.4)])
def test_mislabelled_burst_fails(tmp_path, written, labelled):
    print(f"reading a {written} us burst labelled {labelled} us")
    path = write_long_burst(tmp_path, burst_us=written)
    with pytest.raises(PlotError, match=f"labelled {labelled:g} us"):
        plot_long_burst.read_runs([f"tt:{labelled:g}={path}"])


@pytest.mark.parametrize("label", ["tt", "tt:", ":1", "tt:long", "tt:-1", "tt,1"])
def test_bad_label_fails(tmp_path, label):
    print(f"reading the label '{label}'")
    with pytest.raises(PlotError, match="expected CORNER:BURST_US"):
        plot_long_burst.read_runs([f"{label}={write_long_burst(tmp_path)}"])


def test_run_given_twice_fails(tmp_path):
    print("reading one corner and length twice")
    path = write_long_burst(tmp_path)
    with pytest.raises(PlotError, match="given twice"):
        plot_long_burst.read_runs([f"tt:1={path}", f"tt:1.0={path}"])


def test_schematic_run_fails(tmp_path):
    print("reading a run with the stage and sink from the schematic")
    path = write_long_burst(tmp_path)
    write_cells(tmp_path, extracted=())
    with pytest.raises(PlotError, match="simulated from the schematic"):
        plot_long_burst.read_runs([f"tt:1={path}"])


@pytest.mark.parametrize("text, error, message", [
    (None, RecordError, "no such file"),
    (" time v(vlo) v(in1)\n0 3.3 0\n1e-9 3.3\n2e-9 3.3 0\n3e-9 3.3 0\n", RecordError, "garbled"),
    (" time v(vlo) v(in1)\n0 3.3 0\n1e-9 3.3 0\n2e-9 3.3 0\n3e-9 3.3 0\n", PlotError, "fewer than two edges"),
])
def test_bad_record_fails(tmp_path, text, error, message):
    print(f"reading a bad long-burst record, expecting '{message}'")
    folder = write_cells(tmp_path)
    path = folder / "long_burst_wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(error, match=message):
        plot_long_burst.read_runs([f"tt:1={path}"])


def test_writes_a_small_png(tmp_path):
    print("plotting two corners at three burst lengths into a PNG under 100 kB")
    pairs = [f"{corner}:{burst:g}={write_long_burst(tmp_path / f'{corner}_{burst:g}', burst, offset)}"
             for corner, offset in (("tt", 0.0), ("ff_hot", 0.01)) for burst in (0.4, 1.0, 2.0)]
    png = tmp_path / "long_burst.png"
    assert plot_long_burst.main(pairs + ["--plot", str(png), "--run", "test"]) == 0
    assert 1000 < png.stat().st_size < 100_000


def test_script_fails_cleanly_on_missing_record(tmp_path):
    print("running the script on a missing record")
    result = subprocess.run([sys.executable, plot_long_burst.__file__, f"tt:1={tmp_path / 'none.txt'}",
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_long_burst: error:" in result.stderr
