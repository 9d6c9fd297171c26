"""Tests of tools/wrdata.py."""

import numpy as np
import pytest

import wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_reads_columns_in_order(tmp_path):
    path = write(tmp_path / "good.txt", "time v(a) v(b)\n0 1 -2\n1e-9 3 -4\n2e-9 5 -6\n3e-9 7 -8\n")
    time, a, b = wrdata.read_record(path, ("time", "a", "b"))
    assert np.allclose(time, [0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(a, [1, 3, 5, 7])
    assert np.allclose(b, [-2, -4, -6, -8])


@pytest.mark.parametrize("text, message", [
    ("0 1\n1 2\n2 3\n3 4\n", "expected 3 columns"),
    ("0 1 2\n2 1 2\n1 1 2\n3 1 2\n", "time does not increase"),
    ("0 1 2\n1 nan 2\n2 1 2\n3 1 2\n", "nan"),
    ("0 1 2\n1 x 2\n2 1 2\n3 1 2\n", "garbled"),
    ("0 1 2\n1 1 2\n", "only 2 samples"),
])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(wrdata.RecordError, match=message):
        wrdata.read_record(write(tmp_path / "bad.txt", text), ("time", "a", "b"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.RecordError, match="no such file"):
        wrdata.read_record(tmp_path / "none.txt", ("time", "a", "b"))


def test_edges_rising_then_falling():
    time = np.arange(10.0)
    signal = np.array([0, 0, 0, 2, 2, 2, 0, 0, 0, 0.0])
    edges, rising = wrdata.find_edges(time, signal)
    assert np.allclose(edges, [2.5, 5.5])
    assert list(rising) == [True, False]
