"""Tests of tools/plot_wakeup.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_wakeup
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError

NS = 1e-9


def write_wakeup(folder, end=8.0e-6, en_rises=True):
    """Write a wake-up record: EN rises at 100 ns and VLO falls from 3.45 V to 3.30 V."""
    write_cells(folder)
    time = np.arange(0, end, 1 * NS)
    en = np.where(time > 100 * NS, 1.8, 0.0) if en_rises else np.zeros_like(time)
    vlo = 3.30 + 0.15 * np.exp(-np.clip(time - 100 * NS, 0, None) / (40 * NS))
    lines = [" time v(vlo_a) v(en_a)"] + [f" {t:.6e} {v:.6e} {e:.6e}" for t, v, e in zip(time, vlo, en)]
    (folder / "wakeup_wave.txt").write_text("\n".join(lines) + "\n")
    return folder / "wakeup_wave.txt"


def test_reads_the_record(tmp_path):
    print("reading a wake-up record, VLO 3.45 V in sleep and 3.30 V 7.8 us after EN")
    time, vlo, en = plot_wakeup.read_record(write_wakeup(tmp_path))
    assert vlo[0] == pytest.approx(3.45)
    assert np.interp(7.9e-6, time, vlo) == pytest.approx(3.30, abs=1e-6)
    assert en.max() == pytest.approx(1.8)


def test_writes_a_small_png(tmp_path):
    print("plotting a wake-up into a PNG under 100 kB")
    png = tmp_path / "wakeup.png"
    code = plot_wakeup.main([str(write_wakeup(tmp_path)), "--plot", str(png), "--run", "test"])
    assert code == 0
    assert 1000 < png.stat().st_size < 100_000


@pytest.mark.parametrize("end, en_rises, message", [
    (8.0e-6, False, "EN does not rise"),
    (1.0e-6, True, "record ends at 999 ns"),
])
def test_wrong_run_fails(tmp_path, end, en_rises, message):
    print(f"reading a record that must fail with '{message}'")
    with pytest.raises(PlotError, match=message):
        plot_wakeup.read_record(write_wakeup(tmp_path, end, en_rises))


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" time v(vlo_a) v(en_a)\n0 3.4 0\n1e-9 3.4 0\n2e-9 x 0\n3e-9 3.4 0\n", "garbled"),
    (" time v(vlo_a)\n0 3.4\n1e-9 3.4\n2e-9 3.4\n3e-9 3.4\n", "expected 3 columns"),
])
def test_bad_record_fails(tmp_path, text, message):
    print(f"reading a bad wake-up record, expecting '{message}'")
    path = tmp_path / "wakeup_wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        plot_wakeup.read_record(path)


def test_script_fails_cleanly_on_garbled_record(tmp_path):
    print("running the script on a garbled record")
    path = write_cells(tmp_path) / "wakeup_wave.txt"
    path.write_text("not a record\n")
    result = subprocess.run([sys.executable, plot_wakeup.__file__, str(path),
                             "--plot", str(tmp_path / "bad.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_wakeup: error:" in result.stderr
    assert not (tmp_path / "bad.png").exists()
