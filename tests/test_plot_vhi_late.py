"""Tests of tools/plot_vhi_late.py."""

import subprocess
import sys

import numpy as np
import pytest

import plot_vhi_late
from plot_common import PlotError
from test_plot_common import write_cells
from wrdata import RecordError

US = 1e-6


def write_vhi_late(folder, vhi_top=5.0, en_at_us=0.1, swap=False):
    """Write a record with EN rising at en_at_us and VHI ramping from 0 V at 5.1 us to vhi_top
    at 15.1 us, VLO following VHI 1.5 V below up to 3.3 V."""
    write_cells(folder)
    time = np.arange(0, 25 * US, 10e-9)
    vhi = np.clip((time - 5.1 * US) / (10 * US), 0, 1) * vhi_top
    vlo = np.clip(vhi - 1.5, 0, 3.3)
    en = np.where(time > en_at_us * US, 1.8, 0.0)
    if swap:
        vlo, vhi = vhi, vlo
    lines = [" time v(vlo) v(vhi) v(en)"]
    lines += [f" {t:.9e} {a:.6e} {b:.6e} {e:.6e}" for t, a, b, e in zip(time, vlo, vhi, en)]
    path = folder / "vhi_late.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_crossing_known_answer(tmp_path):
    print("finding VHI 1 mV short of 4.75 V on a 0 to 5 V ramp from 5.1 to 15.1 us: 14.598 us")
    *_, vhi_up = plot_vhi_late.read_record(write_vhi_late(tmp_path))
    assert vhi_up == pytest.approx(14.598 * US, abs=1e-10)


def test_crossing_at_the_low_corner(tmp_path):
    print("finding VHI 1 mV short of 4.75 V on a 0 to 4.75 V ramp, 2.1 ns before its end")
    *_, vhi_up = plot_vhi_late.read_record(write_vhi_late(tmp_path, vhi_top=4.75))
    assert vhi_up == pytest.approx((15.1 - 0.001 / 0.475) * US, abs=1e-10)


def test_vhi_short_of_4v75_fails(tmp_path):
    print("reading a VHI ramp that stops at 4.5 V")
    with pytest.raises(PlotError, match="VHI never reaches 4.75 V"):
        plot_vhi_late.read_record(write_vhi_late(tmp_path, vhi_top=4.5))


def test_swapped_columns_fail(tmp_path):
    print("reading a record with VLO and VHI swapped")
    with pytest.raises(PlotError, match="VHI never reaches 4.75 V"):
        plot_vhi_late.read_record(write_vhi_late(tmp_path, swap=True))


def test_en_after_vhi_fails(tmp_path):
    print("reading a record with EN rising at 8 us, after VHI leaves 0 V")
    with pytest.raises(PlotError, match="before EN rises"):
        plot_vhi_late.read_record(write_vhi_late(tmp_path, en_at_us=8.0))


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" time v(vlo) v(vhi) v(en)\n0 0 0 0\n1e-9 0 0\n2e-9 0 0 0\n3e-9 0 0 0\n", "garbled"),
    (" time v(vlo) v(vhi)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n3e-9 0 0\n", "expected 4 columns"),
])
def test_bad_record_fails(tmp_path, text, message):
    print(f"reading a bad record, expecting '{message}'")
    path = tmp_path / "vhi_late.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        plot_vhi_late.read_record(path)


def test_bad_pair_fails(tmp_path):
    print("reading a pair without a corner, a corner twice and a schematic run")
    path = write_vhi_late(tmp_path)
    with pytest.raises(PlotError, match="expected CORNER=FILE"):
        plot_vhi_late.read_corners([str(path)])
    with pytest.raises(PlotError, match="given twice"):
        plot_vhi_late.read_corners([f"tt={path}", f"tt={path}"])
    write_cells(tmp_path, extracted=())
    with pytest.raises(PlotError, match="simulated from the schematic"):
        plot_vhi_late.read_corners([f"tt={path}"])


def test_writes_a_small_png(tmp_path):
    print("plotting three corners into a PNG under 100 kB")
    pairs = [f"{corner}={write_vhi_late(tmp_path / corner, top)}"
             for corner, top in (("tt", 5.0), ("ss_cold", 4.75), ("ff_hot", 5.25))]
    png = tmp_path / "vhi_late.png"
    assert plot_vhi_late.main(pairs + ["--plot", str(png), "--run", "test"]) == 0
    assert 1000 < png.stat().st_size < 100_000


def test_script_fails_cleanly_on_missing_record(tmp_path):
    print("running the script on a missing record")
    result = subprocess.run([sys.executable, plot_vhi_late.__file__, f"tt={tmp_path / 'none.txt'}",
                             "--plot", str(tmp_path / "none.png"), "--run", "test"],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1 and "plot_vhi_late: error:" in result.stderr
