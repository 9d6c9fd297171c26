"""Tests of tools/plot_loop.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_loop
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError


def write_loop(folder, name="loop_fb_0.txt", low_db=40.0):
    """Write a return ratio falling 20 dB a decade from low_db at 1 kHz, phase -90 degrees."""
    write_cells(folder)
    frequency = np.logspace(3, 9, 301)
    gain_db = low_db - 20 * np.log10(frequency / 1e3)
    lines = [" frequency tdb tph"] + [f" {f:.10e} {g:.10e} -90" for f, g in zip(frequency, gain_db)]
    (folder / name).write_text("\n".join(lines) + "\n")
    return folder / name


def test_crossover_known_answer(tmp_path):
    print("finding the crossover of 40 dB at 1 kHz falling 20 dB a decade: 100 kHz")
    frequency, gain_db, phase_deg = plot_loop.read_record(write_loop(tmp_path))
    assert plot_loop.crossover(frequency, gain_db) == pytest.approx(1e5, rel=1e-6)
    assert np.all(phase_deg == -90)


def test_writes_a_small_png(tmp_path):
    print("plotting two loads into a PNG under 100 kB")
    png = tmp_path / "loop.png"
    code = plot_loop.main([f"standing={write_loop(tmp_path)}",
                           f"8 mA={write_loop(tmp_path, 'loop_fb_8m.txt', 60.0)}",
                           "--plot", str(png), "--run", "test"])
    assert code == 0
    assert 1000 < png.stat().st_size < 100_000


def test_no_crossover_fails(tmp_path):
    print("reading a return ratio that never falls through 0 dB")
    with pytest.raises(PlotError, match="does not fall through 0 dB"):
        plot_loop.read_record(write_loop(tmp_path, low_db=200.0))


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" frequency tdb tph\n1e3 40 -90\n2e3 34 -90 7\n3e3 30 -90\n4e3 28 -90\n", "garbled"),
    (" frequency tdb tph\n1e3 40 -90\n2e3 34 -90\n1.5e3 30 -90\n4e3 28 -90\n", "does not increase"),
])
def test_bad_record_fails(tmp_path, text, message):
    print(f"reading a bad loop record, expecting '{message}'")
    path = tmp_path / "loop_fb_0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        plot_loop.read_record(path)


def test_script_fails_cleanly_on_missing_record(tmp_path):
    print("running the script on a missing record")
    result = subprocess.run([sys.executable, plot_loop.__file__, f"standing={tmp_path / 'none.txt'}",
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_loop: error:" in result.stderr
