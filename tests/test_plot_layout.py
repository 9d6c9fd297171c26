"""Tests of tools/plot_layout.py."""

import pathlib
import subprocess
import sys

import gdstk

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "plot_layout.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def write_square(path):
    library = gdstk.Library()
    cell = library.new_cell("square")
    cell.add(gdstk.rectangle((0, 0), (20, 10), layer=68, datatype=20))
    library.write_gds(str(path))
    return path


def test_draws_a_cell(tmp_path):
    print("drawing a 20 x 10 um met1 square")
    result = run(write_square(tmp_path / "square.gds"), tmp_path / "square.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "square.png").stat().st_size > 1000


def test_missing_gds_fails(tmp_path):
    print("drawing from a GDS that is not there")
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0 and "no GDS" in result.stderr
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    print("drawing from a file that is not GDS")
    (tmp_path / "bad.gds").write_text("not a layout\n")
    result = run(tmp_path / "bad.gds", tmp_path / "bad.png")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_inverted_zoom_fails(tmp_path):
    print("asking for a zoom window with X1 below X0")
    result = run(write_square(tmp_path / "square.gds"), tmp_path / "square.png", "--zoom", 10, 0, 5, 10)
    assert result.returncode != 0 and "X0 < X1" in result.stderr
