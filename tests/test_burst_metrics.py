"""Tests of tools/burst_metrics.py."""

import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "burst_metrics.py"

spec = importlib.util.spec_from_file_location("burst_metrics", SCRIPT)
burst = importlib.util.module_from_spec(spec)
spec.loader.exec_module(burst)

NS = 1e-9
STEP = 0.05 * NS
DELAY = 0.5 * NS


def square(time, edges, vdd=1.8, start_high=False):
    """IN as a square wave with 0.5 ns ramps centred on each edge."""
    level = np.full_like(time, vdd if start_high else 0.0)
    sign = -1.0 if start_high else 1.0
    for edge in edges:
        level += sign * vdd * np.clip((time - edge) / (0.5 * NS) + 0.5, 0.0, 1.0)
        sign = -sign
    return level


def write(path, time, vlo, vin, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" time            v(vlo)          v(in1)\n")
        for row in zip(time, vlo, vin):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path, capsys, *extra):
    code = burst.main([str(path), *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, output


def decay(time, edge, amplitude, tau):
    """A step of amplitude that starts DELAY after the edge and decays with tau."""
    start = edge + DELAY
    return np.where(time >= start, amplitude * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


# square wave helper

def test_square_has_the_edges_asked_for():
    time = np.arange(0, 400 * NS, STEP)
    vin = square(time, [100 * NS, 200 * NS, 300 * NS])
    edges, rising = burst.find_edges(time, vin)
    print("edges (ns):", edges / NS)
    assert np.allclose(edges / NS, [100, 200, 300], atol=0.01)
    assert list(rising) == [True, False, True]


# known answers

def test_hand_computed_case(capsys):
    code, figures, _ = run(CASES / "burst_hand.txt", capsys)
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(100.0, abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["settled_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx(25.9, abs=0.01)


def test_record_without_header(tmp_path, capsys):
    time = np.arange(0, 300 * NS, STEP)
    vin = square(time, [100 * NS])
    vlo = 3.300 + decay(time, 100 * NS, 0.080, 10 * NS)
    code, figures, _ = run(write(tmp_path / "bare.txt", time, vlo, vin, header=False), capsys)
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(80.0, abs=0.5)


def test_exponential_recovery(tmp_path, capsys):
    time = np.arange(0, 600 * NS, STEP)
    edges = [100 * NS, 200 * NS, 300 * NS, 400 * NS]
    vin = square(time, edges)
    vlo = np.full_like(time, 3.310)
    for edge in edges[0::2]:
        vlo += decay(time, edge, 0.100, 10 * NS)
    for edge in edges[1::2]:
        vlo -= decay(time, edge, 0.050, 5 * NS)
    code, figures, _ = run(write(tmp_path / "exp.txt", time, vlo, vin), capsys)
    print(figures)
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["undershoot_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["settled_err_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx((DELAY + 10 * NS * math.log(100 / 20)) / NS, abs=0.1)


def test_slow_recovery_reads_past_the_next_edge(tmp_path, capsys):
    time = np.arange(0, 500 * NS, STEP)
    vin = square(time, [100 * NS, 200 * NS])
    # 40 mV low until the next edge, then back along a ramp that crosses 20 mV at 260 ns
    ramp = np.clip((time - 200 * NS) / (120 * NS), 0.0, 1.0)
    vlo = np.where(time < 100 * NS + DELAY, 3.300, 3.260 + 0.040 * ramp)
    code, figures, _ = run(write(tmp_path / "slow.txt", time, vlo, vin), capsys)
    print(figures)
    assert code == 0
    assert figures["recovery_ns"] == pytest.approx(160.0, abs=0.05)
    assert figures["undershoot_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.01)


def test_late_dip_in_the_window_counts(tmp_path, capsys):
    time = np.arange(0, 400 * NS, STEP)
    vin = square(time, [100 * NS, 200 * NS])
    vlo = 3.300 + decay(time, 100 * NS, 0.100, 10 * NS)
    # dip to 30 mV low from 170 ns, back along a 1 ns ramp that crosses 20 mV at 175.333 ns
    dip = np.interp(time, np.array([169, 170, 175, 176]) * NS, [0, -0.030, -0.030, 0])
    vlo = vlo + dip
    code, figures, _ = run(write(tmp_path / "dip.txt", time, vlo, vin), capsys)
    print(figures)
    assert figures["recovery_ns"] == pytest.approx(75.0 + 1 / 3, abs=0.05)
    assert figures["undershoot_mv"] == pytest.approx(30.0, abs=0.2)


def test_never_returning_runs_to_the_record_end(tmp_path, capsys):
    time = np.arange(0, 350 * NS, STEP)
    vin = square(time, [100 * NS, 200 * NS])
    vlo = np.where(time < 200 * NS + DELAY, 3.300, 3.250)
    code, figures, output = run(write(tmp_path / "lost.txt", time, vlo, vin), capsys)
    print(output.out)
    assert code == 0
    assert "never returns" in output.out
    assert figures["recovery_ns"] == pytest.approx((time[-1] - 200 * NS) / NS, abs=0.05)
    assert "edge at 200.0 ns" in output.out


def test_pre_burst_value_is_the_20_ns_mean(tmp_path, capsys):
    time = np.arange(0, 300 * NS, STEP)
    vin = square(time, [100 * NS, 150 * NS])
    # 3.0 V long before the burst, a ramp from 3.29 to 3.31 V over the last 20 ns
    vlo = np.interp(time, np.array([0, 79.9, 80, 100, 120, 300]) * NS,
                    [3.0, 3.0, 3.29, 3.31, 3.40, 3.40])
    code, figures, _ = run(write(tmp_path / "pre.txt", time, vlo, vin), capsys)
    print(figures)
    assert figures["overshoot_mv"] == pytest.approx(100.0, abs=0.1)
    assert figures["undershoot_mv"] == pytest.approx(0.0, abs=0.1)


# worst pick, both orders

@pytest.mark.parametrize("order", [(0.100, 0.150), (0.150, 0.100)])
def test_worst_overshoot_and_recovery(tmp_path, capsys, order):
    time = np.arange(0, 600 * NS, STEP)
    edges = [100 * NS, 200 * NS, 300 * NS, 400 * NS]
    vin = square(time, edges)
    vlo = np.full_like(time, 3.300)
    vlo += decay(time, edges[0], order[0], 10 * NS)
    vlo += decay(time, edges[2], order[1], 10 * NS)
    code, figures, _ = run(write(tmp_path / "pair.txt", time, vlo, vin), capsys)
    print(order, figures)
    assert figures["overshoot_mv"] == pytest.approx(150.0, abs=0.5)
    assert figures["recovery_ns"] == pytest.approx((DELAY + 10 * NS * math.log(150 / 20)) / NS, abs=0.1)


@pytest.mark.parametrize("order", [(0.030, 0.060), (0.060, 0.030)])
def test_worst_undershoot(tmp_path, capsys, order):
    time = np.arange(0, 600 * NS, STEP)
    edges = [100 * NS, 200 * NS, 300 * NS, 400 * NS]
    vin = square(time, edges)
    vlo = np.full_like(time, 3.300)
    vlo -= decay(time, edges[1], order[0], 5 * NS)
    vlo -= decay(time, edges[3], order[1], 5 * NS)
    code, figures, _ = run(write(tmp_path / "dips.txt", time, vlo, vin), capsys)
    print(order, figures)
    assert figures["undershoot_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx((DELAY + 5 * NS * math.log(60 / 20)) / NS, abs=0.1)


@pytest.mark.parametrize("errors", [(0.005, 0.012), (0.012, 0.005)])
def test_settled_error_samples_before_rising_edges_only(tmp_path, capsys, errors):
    time = np.arange(0, 600 * NS, STEP)
    edges = [100 * NS, 200 * NS, 300 * NS, 400 * NS]
    vin = square(time, edges)
    # offsets 10 ns before the rising edges, and a larger one before the falling edges
    points, levels = [0.0], [3.300]
    for sample, level in zip([90, 190, 290, 390], [3.300 - errors[0], 3.340,
                                                   3.300 + errors[1], 3.340]):
        points += [(sample - 7) * NS, (sample - 5) * NS, (sample + 5) * NS, (sample + 7) * NS]
        levels += [3.300, level, level, 3.300]
    vlo = np.interp(time, points, levels)
    code, figures, _ = run(write(tmp_path / "settle.txt", time, vlo, vin), capsys)
    print(errors, figures)
    assert figures["settled_err_mv"] == pytest.approx(12.0, abs=0.01)


def test_inverted_input_swaps_the_rising_edges(tmp_path, capsys):
    time = np.arange(0, 400 * NS, STEP)
    vin = square(time, [100 * NS, 200 * NS], start_high=True)
    # 25 mV high before the rising edge at 200 ns, 50 mV before the falling one at 100 ns
    vlo = np.interp(time, np.array([0, 85, 87, 150, 152, 400]) * NS,
                    [3.300, 3.300, 3.350, 3.350, 3.325, 3.325])
    code, figures, _ = run(write(tmp_path / "inverted.txt", time, vlo, vin), capsys)
    print(figures)
    assert figures["settled_err_mv"] == pytest.approx(25.0, abs=0.01)


# failures

@pytest.mark.parametrize("name, message", [
    ("burst_empty.txt", "empty"),
    ("burst_header_only.txt", "header only"),
    ("burst_garbled.txt", "garbled"),
    ("burst_ragged.txt", "garbled"),
    ("burst_two_scales.txt", "wr_singlescale"),
    ("burst_no_edges.txt", "no edges"),
    ("burst_short.txt", "100 ns"),
    ("burst_missing.txt", "no such file"),
])
def test_bad_input_fails(capsys, name, message):
    code, figures, output = run(CASES / name, capsys)
    print(output.err)
    assert code != 0
    assert message in output.err
    assert not figures
    with pytest.raises(burst.RecordError):
        burst.metrics(*burst.read_record(CASES / name))


def test_script_exit_code_on_missing_file():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "burst_missing.txt")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_plot_writes_png(tmp_path, capsys):
    png = tmp_path / "burst.png"
    code, _, _ = run(CASES / "burst_hand.txt", capsys, "--plot", str(png))
    assert code == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
