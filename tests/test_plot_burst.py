"""Tests of tools/plot_burst.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_burst
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError

NS = 1e-9


def write_burst(folder, offset=0.0):
    """Write a burst record with IN edges at 100, 200 and 300 ns, and a run folder around it."""
    write_cells(folder)
    time = np.arange(0, 600 * NS, 0.5 * NS)
    vin = np.where((time > 100 * NS) & (time < 200 * NS) | (time > 300 * NS), 1.8, 0.0)
    vlo = 3.3 + offset + 0.1 * np.exp(-np.clip(time - 100 * NS, 0, None) / (20 * NS)) * (time > 100 * NS)
    lines = [" time v(vlo) v(in1)"] + [f" {t:.6e} {v:.6e} {i:.6e}" for t, v, i in zip(time, vlo, vin)]
    (folder / "burst_wave.txt").write_text("\n".join(lines) + "\n")
    return folder / "burst_wave.txt"


def test_reads_corners_and_window(tmp_path):
    print("reading two corners with edges at 100 to 300 ns, window 50 to 500 ns")
    records = plot_burst.read_corners([f"tt={write_burst(tmp_path / 'tt')}",
                                       f"ss_cold={write_burst(tmp_path / 'ss_cold', 0.01)}"])
    assert list(records) == ["tt", "ss_cold"]
    assert records["ss_cold"][1][0] == pytest.approx(3.31)
    start, stop = plot_burst.window(records)
    assert start == pytest.approx(50 * NS, abs=0.5 * NS)
    assert stop == pytest.approx(500 * NS, abs=0.5 * NS)


def test_writes_a_small_png(tmp_path):
    print("plotting one corner into a PNG under 100 kB")
    png = tmp_path / "burst.png"
    code = plot_burst.main([f"tt={write_burst(tmp_path / 'tt')}", "--plot", str(png), "--run", "test"])
    assert code == 0
    assert 1000 < png.stat().st_size < 100_000


@pytest.mark.parametrize("text, error, message", [
    (None, RecordError, "no such file"),
    (" time v(vlo) v(in1)\n0 3.3 0\n1e-9 3.3\n2e-9 3.3 0\n3e-9 3.3 0\n", RecordError, "garbled"),
    (" time v(vlo) v(in1)\n0 3.3 0\n1e-9 3.3 0\n2e-9 3.3 0\n3e-9 3.3 0\n", PlotError, "no edge"),
])
def test_bad_record_fails(tmp_path, text, error, message):
    print(f"reading a bad burst record, expecting '{message}'")
    folder = write_cells(tmp_path / "tt")
    if text is not None:
        (folder / "burst_wave.txt").write_text(text)
    with pytest.raises(error, match=message):
        plot_burst.read_corners([f"tt={folder / 'burst_wave.txt'}"])


def test_script_fails_cleanly_on_missing_record(tmp_path):
    print("running the script on a missing record")
    result = subprocess.run([sys.executable, plot_burst.__file__, f"tt={tmp_path / 'none.txt'}",
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_burst: error:" in result.stderr
    assert not (tmp_path / "none.png").exists()
