"""Tests of the results page generator."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_rows():
    print("reading a two-row table")
    lines = results_table.read_table(CASES / "results_table_good.md")
    assert len(lines) == 4
    assert "3.30" in lines[2]


def test_missing_file_fails(tmp_path):
    print("reading a missing table")
    with pytest.raises(ValueError):
        results_table.read_table(tmp_path / "none.md")


def test_garbled_row_fails():
    print("reading a table with a short row")
    with pytest.raises(ValueError):
        results_table.read_table(CASES / "results_table_garbled.md")


def test_main_writes_page(tmp_path):
    print("writing a results page")
    out = tmp_path / "results.md"
    good = CASES / "results_table_good.md"
    assert results_table.main([str(out), f"hoisink={good}", f"hoisink_core={good}"]) == 0
    text = out.read_text()
    assert "Do not edit" in text and "| Static VLO at zero load |" in text
    assert text.index("## signoff/hoisink.toml") < text.index("## signoff/hoisink_core.toml")


def test_main_refuses_unnamed_table(tmp_path):
    print("writing a results page from a table with no configuration name")
    out = tmp_path / "results.md"
    assert results_table.main([str(out), str(CASES / "results_table_good.md")]) != 0
    assert not out.exists()
