"""Tests of the hoisink model in model/."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import core_run  # noqa: E402
import equations  # noqa: E402
import inputs  # noqa: E402
from blocks import BlockError  # noqa: E402
from equations import Curve, ModelError  # noqa: E402

NS = 1e-9
MA = 1e-3


def flat(name, level, low=-5.0, high=5.0):
    return Curve(name, [low, high], [level, level])


def constant_sink_inputs(load):
    """A core whose sink, M1 and M3 carry fixed currents, so only the load moves VLO."""
    sink_a, g2_a, standing_a = 2 * MA, 20e-6, 2.02 * MA
    return {
        "m1": flat("M1", g2_a), "m2": flat("M2", 0.0), "local": flat("local", sink_a),
        "m3": Curve("M3", [0.0, 2.0], [0.0, 2 * g2_a]),
        "standing": flat("standing", standing_a), "load": load,
        "c_vlo_f": 300e-12, "c_g2_f": 20e-12, "sink_lag_s": 3 * NS,
        "ratio": 4 / 11, "r1_ohm": 7e5, "r2_ohm": 4e5, "cff_f": 0.1e-12, "cin_f": 0.05e-12,
    }


def held_point(vlo_v=3.3, vsg_v=1.0, vout_v=1.0):
    return {"vlo_v": vlo_v, "vsg_v": vsg_v, "vout_v": vout_v, "vg2_v": vlo_v - vsg_v}


# known answers

def test_charge_balance_of_a_constant_sink():
    print("1 mA for 20 ns into 300 pF with a constant sink lifts VLO by 66.7 mV")
    load = Curve("load", [0, 1 * NS, 1.001 * NS, 21 * NS, 21.001 * NS, 100 * NS],
                 [0, 0, 1 * MA, 1 * MA, 0, 0])
    model = constant_sink_inputs(load)
    times, record, _ = equations.edge_response(model, None, 60 * NS, ota_active=False,
                                               point=held_point())
    rise, fall = equations.excursions_mv(times, record[:, 0], 3.3)
    print(f"rise {rise:.3f} mV, fall {fall:.3f} mV")
    assert rise == pytest.approx(66.67, rel=2e-3)
    assert fall == pytest.approx(0.0, abs=1e-6)


def test_charge_balance_sign():
    print("a sink larger than load plus standing current pulls VLO down")
    slope = equations.charge_balance_a_per_f(1 * MA, 0.3 * MA, 2.3 * MA, 100e-12)
    print(f"slope {slope:.4g} V/s")
    assert slope == pytest.approx(-1e7)


def test_g2_integrates_m1_against_m3():
    print("M1 at 100 uA against M3 at 20 uA charges 20 pF at 4 mV/ns")
    slope = equations.g2_slope_v_per_s(100e-6, 20e-6, 20e-12)
    assert slope == pytest.approx(4e6)
    assert equations.g2_slope_v_per_s(20e-6, 100e-6, 20e-12) == pytest.approx(-4e6)


def test_lag_of_a_single_rc_step():
    print("a first-order lag reaches 63.2 % of a step after one time constant")
    lag_s, step_s = 3 * NS, 1e-12
    current = 0.0
    for _ in range(int(lag_s / step_s)):
        current += step_s * equations.lag_slope_a_per_s(1.0, current, lag_s)
    print(f"after one lag: {current:.4f}")
    assert current == pytest.approx(1 - math.exp(-1), rel=1e-3)


def test_sink_lag_read_from_a_step():
    print("the sink's lag is read from an exponential step of 3 ns")
    time = np.linspace(0, 60 * NS, 6001)
    current = 0.3 * MA + 27 * MA * (1 - np.exp(-np.clip(time - 5 * NS, 0, None) / (3 * NS)))
    lag = inputs.sink_lag_s(time, current, 5 * NS, 40 * NS)
    print(f"lag {lag * 1e9:.3f} ns")
    assert lag == pytest.approx(3 * NS, rel=5e-3)


def test_static_vlo_of_a_known_gain():
    print("an output 0.25 V off standing through a gain of 250 needs 1 mV at the input")
    gain_v = equations.gain_error_input_v(1.0, 0.75, 250)
    vlo = equations.regulated_vlo_v(1.2, 2e-3, gain_v, 4 / 11)
    print(f"input error {gain_v * 1e3:.3f} mV, VLO {vlo:.5f} V")
    assert gain_v == pytest.approx(1e-3)
    assert vlo == pytest.approx(3.3 + 3e-3 * 11 / 4)


def test_static_point_with_linear_blocks():
    print("a 4 mA load on linear blocks moves the OTA output and VLO by the known amounts")
    model = {
        "vref_v": 1.2, "offset_v": 0.0, "ratio": 4 / 11, "dc_gain": 100.0,
        "standing": flat("standing", 0.3 * MA, 2.0, 4.0),
        "m1": Curve("M1", [0.5, 1.5], [0.0, 1 * MA]),
        "local": Curve("local", [0.5, 1.5], [0.0, 9 * MA]),
        "m3": Curve("M3", [0.0, 2.0], [0.0, 2 * MA]),
        "m3_standing_a": 30e-6,
    }
    point = equations.static_point(model, 4 * MA)
    # M1 carries a tenth of 4.3 mA, so M3 does too, at 0.43 V against 0.03 V standing
    print(f"OUT {point['vout_v']:.4f} V, VLO {point['vlo_v']:.5f} V")
    assert point["vout_v"] == pytest.approx(0.43)
    assert point["vlo_v"] == pytest.approx((1.2 + 0.4 / 100) * 11 / 4)


def test_loop_gain_at_low_frequency_is_the_divider_gain():
    print("VLO per volt at the OTA input is 1/ratio well inside the loop")
    model = constant_sink_inputs(None)
    model["m1"] = Curve("M1", [0.5, 1.5], [0.0, 1 * MA])
    model["m2"] = Curve("M2", [0.5, 1.5], [0.0, 1 * MA])
    model["local"] = Curve("local", [0.5, 1.5], [0.0, 9 * MA])
    model["standing"] = Curve("standing", [3.0, 3.6], [0.33 * MA, 0.27 * MA])
    ota = equations.ota_parameters(200.0, 4.7, 1e5, 7e7, 20e-12, 10e-6)
    response = equations.loop_response(np.array([10.0]), model, ota, held_point())
    print(f"|VLO / input| at 10 Hz: {abs(response[0]):.4f}")
    assert abs(response[0]) == pytest.approx(11 / 4, rel=1e-2)


def test_ota_parameters_of_known_values():
    print("Rz, Gm, Ro and the output capacitance follow from gain, zero and GBW")
    ota = equations.ota_parameters(dc_gain=170.0, mid_gain=4.7, zero_hz=1e5, gbw_hz=7e7,
                                   cc_f=20e-12, current_limit_a=10e-6)
    rz = 1 / (2 * math.pi * 1e5 * 20e-12)
    print(ota)
    assert ota["rz_ohm"] == pytest.approx(rz)
    assert ota["gm_s"] * ota["ro_ohm"] == pytest.approx(170.0, rel=0.05)
    assert ota["gm_s"] * (rz * ota["ro_ohm"] / (rz + ota["ro_ohm"])) == pytest.approx(4.7)
    assert ota["cout_f"] == pytest.approx(ota["gm_s"] / (2 * math.pi * 7e7))


def test_ota_output_limit():
    print("the OTA's output current is linear when small and limited when large")
    assert equations.ota_output_a(60e-6, 10e-6, 1e-4) == pytest.approx(6e-9, rel=1e-3)
    assert equations.ota_output_a(60e-6, 10e-6, 2.0) == pytest.approx(10e-6)
    assert equations.ota_output_a(60e-6, 10e-6, -2.0) == pytest.approx(-10e-6)


def test_divider_resistors_from_thermal_noise():
    print("R1 || R2 of 96 kOhm makes 4kT R of noise, and the ratio splits it")
    kt4 = 4 * equations.BOLTZMANN_J_PER_K * 300.15
    r1, r2 = equations.divider_resistors_ohm(math.sqrt(kt4 * 96e3), 4 / 11, 27.0)
    print(f"R1 {r1:.0f}, R2 {r2:.0f}")
    assert r1 == pytest.approx(264e3)
    assert r2 == pytest.approx(96e3 * 11 / 7)


def test_white_noise_integral():
    print("10 nV/rtHz from 10 kHz to 10 MHz integrates to 31.6 uVrms")
    frequency = np.logspace(3, 8, 51)
    total = equations.integrated_noise_vrms(frequency, np.full(51, 10e-9), 1e4, 1e7)
    print(f"{total * 1e6:.3f} uVrms")
    assert total == pytest.approx(10e-9 * math.sqrt(1e7 - 1e4), rel=1e-3)


def test_normal_share_of_one_sigma():
    print("one sigma either side holds 68.27 %")
    assert equations.normal_share(-1, 1, 0, 1) == pytest.approx(0.6827, abs=1e-4)
    assert equations.normal_share(3.22, 3.38, 3.3, 0) == 1.0


def test_vlo_sigma_of_offset_and_ratio():
    print("2 mV of offset and 1e-3 of ratio at 4/11 spread VLO by 5.5 and 9.1 mV")
    sigma = equations.vlo_sigma_v(2e-3, 1e-3, 4 / 11, 3.3)
    assert sigma == pytest.approx(math.hypot(5.5e-3, 3.3e-3 * 11 / 4))


def test_falling_crossing_of_a_single_pole():
    print("a single pole at 1 MHz crosses 1/sqrt(2) of its DC gain at 1 MHz")
    frequency = np.logspace(3, 9, 121)
    magnitude = 10 / np.sqrt(1 + (frequency / 1e6) ** 2)
    crossing = inputs.falling_crossing_hz(frequency, magnitude, 10 / math.sqrt(2))
    print(f"{crossing / 1e6:.4f} MHz")
    assert crossing == pytest.approx(1e6, rel=1e-2)


def test_mirror_ratio_below_the_pnp_turn_on():
    print("a sink of 8 times its drive reads a ratio of 8")
    drive = np.linspace(0, 200e-6, 21)
    assert inputs.mirror_ratio(drive, 9 * drive) == pytest.approx(8.0)


def test_pnp_turn_on_of_a_known_knee():
    print("a sink that adds 20 times the drive above 150 uA turns on at 150 uA")
    drive = np.linspace(0, 400e-6, 41)
    sink = drive + 8 * drive + 20 * np.clip(drive - 150e-6, 0, None) * 10
    turn_on = inputs.pnp_turn_on_a(drive, sink, 8.0)
    print(f"{turn_on * 1e6:.1f} uA")
    assert turn_on == pytest.approx(160e-6)
    with pytest.raises(BlockError, match="never turn on"):
        inputs.pnp_turn_on_a(drive, 9 * drive, 8.0)


def test_capacitors_of_a_node():
    print("G2 holds two 40x40 units, three 20x10 units and 25 fF of wiring")
    text = (CASES / "model_netlist.spice").read_text()
    units, plain = blocks.node_capacitors(text, "hoisink_stage", "g2")
    print(units, plain)
    assert units == {(40.0, 40.0): 2, (20.0, 10.0): 3}
    assert plain == pytest.approx(25e-15)
    units, plain = blocks.node_capacitors(text, "hoisink_decap", "vlo")
    assert units == {(30.0, 30.0): 165}


def test_core_edge_read_from_its_deck():
    print("the core deck's load edge reads 8 mA at 21 ns and 4 mA at 30 ns")
    edge = core_run.edge_source((ROOT / "benches" / "core_edge.sp").read_text())
    assert edge(21 * NS) == pytest.approx(8 * MA)
    assert edge(30 * NS) == pytest.approx(4 * MA)
    assert edge(10 * NS) == 0.0


# worst cases, in both orders

def test_excursions_in_both_orders():
    print("a rise of 30 mV and a fall of 10 mV read the same in either order")
    time = np.linspace(0, 100 * NS, 101)
    bump = 0.030 * np.exp(-((time - 20 * NS) / (5 * NS)) ** 2)
    dip = 0.010 * np.exp(-((time - 60 * NS) / (5 * NS)) ** 2)
    first = equations.excursions_mv(time, 3.3 + bump - dip, 3.3)
    second = equations.excursions_mv(time, 3.3 - np.roll(dip, -40) + np.roll(bump, 40), 3.3)
    print(first, second)
    assert first == pytest.approx((30.0, 10.0), rel=1e-3)
    assert second == pytest.approx((30.0, 10.0), rel=1e-3)


def test_yield_takes_the_worse_load_in_both_orders():
    print("a mean 2 sigma from the window edge sets the yield whichever load it is")
    centred, near = 3.30, 3.38 - 0.02
    sigma = 0.01
    first = equations.static_yield_pct([centred, near], sigma)
    second = equations.static_yield_pct([near, centred], sigma)
    print(f"{first:.3f} %, {second:.3f} %")
    assert first == pytest.approx(97.72, abs=0.01)
    assert second == pytest.approx(first)


# missing and garbled results

def test_garbled_record_fails():
    print("a record with a word in place of a number fails")
    with pytest.raises(BlockError, match="garbled"):
        blocks.read_columns(CASES / "model_garbled_record.txt", 4)


def test_short_row_fails():
    print("a record with a short row fails")
    with pytest.raises(BlockError, match="columns"):
        blocks.read_columns(CASES / "model_short_row.txt", 4)


def test_missing_record_fails(tmp_path):
    print("a missing record fails")
    with pytest.raises(BlockError, match="no such record"):
        blocks.read_columns(tmp_path / "local.txt", 4)


def test_missing_gbw_record_fails(tmp_path):
    print("an OTA run without its GBW record fails")
    (tmp_path / "ota_ac.txt").write_text(
        "frequency a b\n" + "\n".join(f"{10.0 ** k} 1e-9 {200 / (1 + 10.0 ** k / 1e5)}"
                                      for k in range(9)) + "\n")
    with pytest.raises(BlockError, match="ota_gbw.txt"):
        inputs.ota_small_signal(tmp_path)


def test_garbled_figure_fails():
    print("a printed figure that is not a number fails")
    with pytest.raises(BlockError, match="garbled"):
        blocks.printed_figures((CASES / "model_figures_garbled.log").read_text())


def test_missing_figure_fails():
    print("a figure that the run did not print fails")
    figures = blocks.printed_figures("ota_offset_mv_1 = 0.21\n")
    with pytest.raises(BlockError, match="ota_out_v_1"):
        inputs.read_ota_instances(figures, 1)


def test_missing_subcircuit_fails():
    print("a netlist without the stage fails")
    with pytest.raises(BlockError, match="not in the netlist"):
        blocks.node_capacitors("* empty\n", "hoisink_stage", "g2")


def test_core_deck_without_edge_fails():
    print("a core deck without its PWL edge fails")
    with pytest.raises(BlockError, match="PWL"):
        core_run.edge_source((CASES / "model_core_no_pwl.sp").read_text())


def test_curve_with_nan_fails():
    print("a curve holding nan fails")
    with pytest.raises(ModelError, match="nan"):
        Curve("M1", [0.9, 1.0], [1e-6, float("nan")])


def test_curve_outside_its_range_fails():
    print("a current beyond a swept curve fails rather than extrapolating")
    with pytest.raises(ModelError, match="outside"):
        Curve("M3", [0.3, 1.5], [1e-9, 7e-4]).inverse(2e-3)


@pytest.mark.parametrize("script", ["run.py", "yield_run.py", "core_run.py"])
def test_command_outside_signoff_fails(script, tmp_path):
    print(f"model/{script} without a signoff header exits non-zero")
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
