"""Tests of tools/load_profile.py."""

import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "load_profile.py"

spec = importlib.util.spec_from_file_location("load_profile", SCRIPT)
load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load)

NS = 1e-9
MA = 1e-3


def pulse(edge, peak, plateau, length):
    """Corner points of a rising-edge pulse: peak for 1 ns, plateau to length."""
    return ([edge + 0.1 * NS, edge + 0.9 * NS, edge + 1.9 * NS, edge + 2.9 * NS,
             edge + length * NS, edge + (length + 1) * NS],
            [0.0, peak, peak, plateau, plateau, 0.0])


def record(tmp_path, rising, falling, pulses, bumps, end=500 * NS):
    """Write a wrdata record with IN edges, rising-edge pulses and falling-edge bumps."""
    time = np.arange(0, end, 0.05 * NS)
    vin = np.zeros_like(time)
    for edge in rising:
        vin += 1.8 * np.clip((time - edge) / (0.2 * NS) + 0.5, 0, 1)
    for edge in falling:
        vin -= 1.8 * np.clip((time - edge) / (0.2 * NS) + 0.5, 0, 1)
    points, values = [0.0], [0.0]
    for edge, (peak, plateau, length) in zip(rising, pulses):
        t, y = pulse(edge, peak, plateau, length)
        points += t
        values += y
    for edge, height in zip(falling, bumps):
        points += [edge + 0.1 * NS, edge + 1.1 * NS, edge + 2.1 * NS]
        values += [0.0, height, 0.0]
    order = np.argsort(points)
    current = np.interp(time, np.array(points)[order], np.array(values)[order])
    path = tmp_path / "load.txt"
    with open(path, "w") as handle:
        handle.write(" time            iload           in1\n")
        for row in zip(time, current, vin):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path, capsys, *extra):
    code = load.main([str(path), *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, output


# known answers

def test_hand_computed_case(capsys):
    code, figures, _ = run(CASES / "load_hand.txt", capsys)
    print(figures)
    assert code == 0
    assert figures["i_peak_ma"] == pytest.approx(8.0, abs=1e-3)
    assert figures["t_peak_ns"] == pytest.approx(1.7, abs=1e-3)
    assert figures["i_plateau_ma"] == pytest.approx(73.62 / 18, abs=1e-3)
    assert figures["plateau_ns"] == pytest.approx(20.389, abs=1e-3)
    assert figures["q_edge_pc"] == pytest.approx(95.2, abs=1e-2)
    assert figures["i_fall_ma"] == pytest.approx(1.0, abs=1e-3)
    assert figures["i_fall_avg_ma"] == pytest.approx(0.045, abs=1e-3)


def test_synthetic_pulse(tmp_path, capsys):
    path = record(tmp_path, [100 * NS, 300 * NS], [200 * NS, 400 * NS],
                  [(8 * MA, 4 * MA, 22)] * 2, [0.5 * MA] * 2)
    code, figures, _ = run(path, capsys)
    print(figures)
    assert code == 0
    assert figures["i_peak_ma"] == pytest.approx(8.0, abs=1e-3)
    # above 6 mA from 0.7 to 2.4 ns after the edge
    assert figures["t_peak_ns"] == pytest.approx(1.7, abs=0.01)
    # 7.6 to 4 mA over 2.0 to 2.9 ns, then 4 mA to 20 ns
    assert figures["i_plateau_ma"] == pytest.approx((5.8 * 0.9 + 4 * 17.1) / 18, abs=1e-3)
    # half the plateau is crossed at 22.489 ns
    assert figures["plateau_ns"] == pytest.approx(20.489, abs=0.01)
    assert figures["q_edge_pc"] == pytest.approx(3.2 + 8 + 6 + 4 * 19.1 + 2, abs=0.05)
    assert figures["i_fall_ma"] == pytest.approx(0.5, abs=1e-3)
    assert figures["i_fall_avg_ma"] == pytest.approx(0.5 / 20, abs=1e-3)


# worst pick, both orders

@pytest.mark.parametrize("lengths", [(22, 12), (12, 22)])
def test_reports_the_edge_with_most_charge(tmp_path, capsys, lengths):
    path = record(tmp_path, [100 * NS, 300 * NS], [200 * NS, 400 * NS],
                  [(8 * MA, 4 * MA, lengths[0]), (8 * MA, 4 * MA, lengths[1])],
                  [0.2 * MA] * 2)
    code, figures, _ = run(path, capsys)
    print(lengths, figures)
    assert figures["plateau_ns"] == pytest.approx(20.489, abs=0.01)
    assert figures["q_edge_pc"] == pytest.approx(95.6, abs=0.05)


@pytest.mark.parametrize("bumps", [(0.3 * MA, 1.2 * MA), (1.2 * MA, 0.3 * MA)])
def test_worst_falling_edge(tmp_path, capsys, bumps):
    path = record(tmp_path, [100 * NS, 300 * NS], [200 * NS, 400 * NS],
                  [(8 * MA, 4 * MA, 22)] * 2, bumps)
    code, figures, _ = run(path, capsys)
    print(bumps, figures)
    assert figures["i_fall_ma"] == pytest.approx(1.2, abs=1e-3)
    assert figures["i_fall_avg_ma"] == pytest.approx(1.2 / 20, abs=1e-3)


def test_falling_edge_pulse_is_not_a_rising_profile(tmp_path, capsys):
    # a large pulse after the falling edge must show up as i_fall_ma
    path = record(tmp_path, [100 * NS, 300 * NS], [200 * NS, 400 * NS],
                  [(2 * MA, 1 * MA, 22)] * 2, [9 * MA, 9 * MA])
    code, figures, _ = run(path, capsys)
    print(figures)
    assert figures["i_peak_ma"] == pytest.approx(2.0, abs=1e-3)
    assert figures["i_fall_ma"] == pytest.approx(9.0, abs=1e-3)


def test_incomplete_last_edge_is_skipped(tmp_path, capsys):
    # the edge at 480 ns has only 20 ns of record after it
    path = record(tmp_path, [100 * NS, 480 * NS], [200 * NS],
                  [(8 * MA, 4 * MA, 22), (12 * MA, 6 * MA, 22)], [0.2 * MA])
    code, figures, output = run(path, capsys)
    print(output.err)
    assert figures["i_peak_ma"] == pytest.approx(8.0, abs=1e-3)


# failures

@pytest.mark.parametrize("name, message", [
    ("load_empty.txt", "empty"),
    ("load_garbled.txt", "garbled"),
    ("load_no_edges.txt", "no edges"),
    ("load_ragged.txt", "garbled"),
    ("load_missing.txt", "no such file"),
])
def test_bad_input_fails(capsys, name, message):
    code, figures, output = run(CASES / name, capsys)
    print(output.err)
    assert code != 0
    assert message in output.err
    assert not figures
    with pytest.raises(load.RecordError):
        load.profile(*load.read_record(CASES / name))


def test_script_exit_code_on_garbled_file():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "load_garbled.txt")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_plot_writes_png(tmp_path, capsys):
    png = tmp_path / "load.png"
    code, _, _ = run(CASES / "load_hand.txt", capsys, "--plot", str(png))
    assert code == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
