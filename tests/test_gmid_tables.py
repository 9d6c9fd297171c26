# gm/ID table tests

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ID = "@m.xa.msky130_fd_pr__nfet_01v8[id]"
GDS = "@m.xa.msky130_fd_pr__nfet_01v8[gds]"

spec = importlib.util.spec_from_file_location("gmid_tables", ROOT / "tools" / "gmid_tables.py")
gmid_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid_tables)


def square_law(vgs, threshold=0.5, beta=2e-4):
    overdrive = np.clip(vgs - threshold, 0, None)
    return 0.5 * beta * overdrive**2


def test_derivative_gives_gm_of_square_law():
    print("derivative of a square-law curve")
    vgs = np.linspace(0.0, 1.8, 181)
    gm = gmid_tables.derivative(vgs, square_law(vgs))
    strong = vgs > 0.6
    assert np.allclose(gm[strong], 2e-4 * (vgs[strong] - 0.5), rtol=1e-6)


def test_derivative_on_uneven_grid_and_sign():
    print("derivative on an uneven grid, falling curve")
    x = np.array([0.0, 0.1, 0.3, 0.35, 0.6, 1.0])
    gm = gmid_tables.derivative(x, 3.0 - 2.0 * x)
    assert np.allclose(gm, -2.0)


def test_derivative_rejects_bad_grid():
    print("derivative rejects a non-increasing grid")
    with pytest.raises(ValueError):
        gmid_tables.derivative([0.0, 0.2, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        gmid_tables.derivative([0.0, 0.1], [1.0, 2.0])


def test_gm_over_id_is_two_over_overdrive():
    print("gm/ID of a square-law curve against 2/Vov")
    vgs = np.linspace(0.0, 1.8, 361)
    current = square_law(vgs)
    gm, ratio = gmid_tables.gm_over_id(vgs, current)
    strong = vgs > 0.6
    assert np.allclose(ratio[strong], 2.0 / (vgs[strong] - 0.5), rtol=1e-6)
    assert np.isnan(ratio[vgs < 0.45]).all()


def test_gm_over_id_uses_magnitude_for_pfet():
    print("gm/ID of a negative (pfet) current")
    vgs = np.linspace(0.0, 1.8, 181)
    _, ratio = gmid_tables.gm_over_id(vgs, -square_law(vgs))
    assert ratio[np.argmin(np.abs(vgs - 1.0))] == pytest.approx(4.0, rel=1e-6)


def test_read_wrdata_good_file():
    print("read a well-formed wrdata file")
    sweep, (current, gds) = gmid_tables.read_wrdata(CASES / "wrdata_good.txt", [ID, GDS])
    assert sweep.tolist() == [0.0, 0.25, 0.5, 0.75]
    assert current[2] == pytest.approx(2.5e-5)
    assert gds[3] == pytest.approx(4e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_rejects_bad_file(name):
    print(f"read {name} must raise")
    with pytest.raises(gmid_tables.SimulationError):
        gmid_tables.read_wrdata(CASES / name, [ID, GDS])


def test_read_wrdata_rejects_missing_vector():
    print("read a file without the requested vector")
    with pytest.raises(gmid_tables.SimulationError):
        gmid_tables.read_wrdata(CASES / "wrdata_good.txt", [ID, "@m.xb.msky130_fd_pr__pfet_01v8[id]"])


def ramp_wave(time_s, edges, supply):
    """Piecewise-linear wave from (start, stop, rising) edges of a logic signal."""
    level = np.zeros_like(time_s) if edges[0][2] else np.full_like(time_s, supply)
    for start, stop, rising in edges:
        ramp = np.clip((time_s - start) / (stop - start), 0, 1)
        level = np.where(time_s >= start, supply * ramp if rising else supply * (1 - ramp), level)
    return level


def test_crossing_time_by_direction():
    print("crossing time of a rising and a falling edge")
    t = np.linspace(0, 10e-9, 1001)
    wave = ramp_wave(t, [(1e-9, 2e-9, True), (5e-9, 7e-9, False)], 1.8)
    assert gmid_tables.crossing_time(t, wave, 0.9, rising=True) == pytest.approx(1.5e-9)
    assert gmid_tables.crossing_time(t, wave, 0.9, rising=False) == pytest.approx(6e-9)
    with pytest.raises(gmid_tables.SimulationError):
        gmid_tables.crossing_time(t, wave, 0.9, rising=True, after=3e-9)


def test_inverter_delays_keep_edges_apart():
    print("inverter delays with unequal fall and rise")
    t = np.linspace(0, 10e-9, 10001)
    node_in = ramp_wave(t, [(1e-9, 1.1e-9, True), (5e-9, 5.1e-9, False)], 1.8)
    node_out = ramp_wave(t, [(1.1e-9, 1.2e-9, False), (5.25e-9, 5.35e-9, True)], 1.8)
    fall, rise = gmid_tables.inverter_delays(t, node_in, node_out, 1.8)
    assert fall == pytest.approx(100e-12, abs=1e-13)
    assert rise == pytest.approx(250e-12, abs=1e-13)


def test_inverter_delays_with_input_falling_first():
    print("inverter delays when the input falls first")
    t = np.linspace(0, 10e-9, 10001)
    node_in = ramp_wave(t, [(1e-9, 1.1e-9, False), (5e-9, 5.1e-9, True)], 1.8)
    node_out = ramp_wave(t, [(1.1e-9, 1.2e-9, True), (5.3e-9, 5.4e-9, False)], 1.8)
    fall, rise = gmid_tables.inverter_delays(t, node_in, node_out, 1.8)
    assert fall == pytest.approx(300e-12, abs=1e-13)
    assert rise == pytest.approx(100e-12, abs=1e-13)


def test_inverter_delays_without_output_edge_raise():
    print("inverter delays of a dead stage must raise")
    t = np.linspace(0, 10e-9, 1001)
    node_in = ramp_wave(t, [(1e-9, 1.1e-9, True), (5e-9, 5.1e-9, False)], 1.8)
    with pytest.raises(gmid_tables.SimulationError):
        gmid_tables.inverter_delays(t, node_in, np.zeros_like(t), 1.8)


def test_kit_library_needs_pdk_root(monkeypatch):
    print("asking for the kit library with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid_tables.SimulationError, match="PDK_ROOT"):
        gmid_tables.build_deck("tt")


def test_kit_library_refuses_missing_kit(monkeypatch, tmp_path):
    print("asking for the kit library under a folder with no kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid_tables.SimulationError, match="no kit library"):
        gmid_tables.build_deck("tt")
