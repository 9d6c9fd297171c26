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
import decks  # noqa: E402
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
        "m1": flat("M1", g2_a), "m2": flat("M2", 0.0),
        "m2_family": equations.Family("M2", [3.3], [flat("M2", 0.0)]),
        "local": flat("local", sink_a),
        "m3": Curve("M3", [0.0, 2.0], [0.0, 2 * g2_a]),
        "standing": flat("standing", standing_a),
        "load": equations.Family("load", [3.3], [load]) if load is not None else None,
        "c_vlo_f": 300e-12, "c_g2_f": 20e-12,
        "ratio": 4 / 11, "r1_ohm": 7e5, "r2_ohm": 4e5, "cff_f": 0.1e-12, "cfb_f": 0.02e-12,
        "cin_f": 0.05e-12,
        **linear_sink(m5_a=sink_a),
    }


def linear_sink(m4_s=1e-3, m5_a=None, r4_ohm=1e3, base_f=2e-12, drive_f=1e-12,
                collector_s=0.0):
    """A sink of linear blocks: M4 of m4_s, M5 eight times M4 or fixed, R4, a fixed base
    capacitance and a collector current of collector_s per volt of base drop."""
    drive_v = np.linspace(0.0, 2.0, 3)
    drop_v = np.linspace(0.0, 5.0, 3)
    m5 = flat("M5", m5_a, 0.0, 2.0) if m5_a is not None else Curve("M5", drive_v,
                                                                     8 * m4_s * drive_v)
    return {
        "m4": Curve("M4", drive_v, m4_s * drive_v), "m5": m5, "r4_ohm": r4_ohm,
        "base_current": flat("base current", 0.0, 0.0, 5.0),
        "collector": Curve("collector", drop_v, collector_s * drop_v),
        "base_cap": flat("base capacitance", base_f, 0.0, 5.0),
        "drive_cap": flat("drive node", drive_f, 0.0, 2.0),
        "sink_drive_cap": flat("drive node", drive_f, 0.0, 2.0),
    }


def step(at_s, level, until_s=None, end_s=200 * NS):
    """A current that steps to level at at_s and back to zero at until_s."""
    if until_s is None:
        return Curve("drive", [0, at_s, at_s + 1e-12, end_s], [0, 0, level, level])
    return Curve("drive", [0, at_s, at_s + 1e-12, until_s, until_s + 1e-12, end_s],
                 [0, 0, level, level, 0, 0])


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


def test_load_that_falls_as_vlo_rises():
    print("1 mA at 3.3 V falling to zero at 3.5 V lifts VLO on 300 pF with a 60 ns time constant")
    model = constant_sink_inputs(None)
    model["load"] = equations.Family("load", [3.3, 3.5], [flat("load", 1 * MA), flat("load", 0.0)])
    model["standing"] = flat("standing", 0.0)
    model["m1"] = flat("M1", 0.0)
    model["m5"] = flat("M5", 0.0, 0.0, 2.0)
    model["m3"] = Curve("M3", [0.0, 2.0], [0.0, 0.0])
    times, record, _ = equations.edge_response(model, None, 120 * NS, ota_active=False,
                                               point=held_point())
    vlo = np.interp(60 * NS, times, record[:, 0])
    print(f"VLO after 60 ns: {vlo:.4f} V")
    assert vlo == pytest.approx(3.3 + 0.2 * (1 - math.exp(-1)), abs=2e-4)


def test_ota_lag_of_one_time_constant():
    print("a lag of 2 ns takes 3 dB and 45 degrees off OUT at 79.6 MHz")
    ota = known_ota()
    frequency = np.array([1 / (2 * math.pi * 2e-9)])
    ratio = (equations.ota_model_response(frequency, ota, 70e-15, (2e-9, 0.0))
             / equations.ota_model_response(frequency, ota, 70e-15, (0.0, 0.0)))[0]
    print(f"|ratio| {abs(ratio):.4f}, phase {math.degrees(np.angle(ratio)):.2f} degrees")
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45.0, abs=1e-6)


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


def test_drive_node_of_a_linear_mirror():
    print("100 uA into 1 pF against a 1 mS diode reaches 63.2 % of 0.1 V in 1 ns")
    sink = linear_sink()
    times, record = equations.sink_pulse_response(sink, step(1 * NS, 100e-6), 20 * NS)
    drive_v = np.interp(2 * NS, times, record[:, 1])
    print(f"drive node after one time constant: {drive_v * 1e3:.3f} mV")
    assert drive_v == pytest.approx(0.1 * (1 - math.exp(-1)), rel=5e-3)
    assert record[-1, 1] == pytest.approx(0.1, rel=1e-3)


def cascade(t, tau_slow, tau_fast):
    """Step response of two first-order lags in series."""
    return 1 - (tau_slow * np.exp(-t / tau_slow) - tau_fast * np.exp(-t / tau_fast)) / \
        (tau_slow - tau_fast)


def test_base_node_behind_r4_and_its_capacitance():
    print("0.8 mA of M5 into 1 kOhm and 2 pF, behind a 1 ns drive node, follows two lags")
    sink = linear_sink()
    # 2 ps steps, since Heun's method places the drive step half a step late
    times, record = equations.sink_pulse_response(sink, step(1 * NS, 100e-6), 20 * NS,
                                                  step_s=2e-12)
    for after_ns in (1.0, 2.0, 5.0):
        drop_v = np.interp((1 + after_ns) * NS, times, record[:, 2])
        expected = 0.8 * cascade(after_ns * NS, 2 * NS, 1 * NS)
        print(f"base drop {after_ns:.0f} ns after the step: {drop_v:.4f} V, "
              f"closed form {expected:.4f} V")
        assert drop_v == pytest.approx(expected, rel=5e-3)
    assert record[-1, 2] == pytest.approx(0.8, rel=1e-3)


def test_charge_kept_after_the_pulse():
    print("collectors of 5 mS per volt of base drop carry 12.8 pC after a 40 ns pulse")
    sink = linear_sink(collector_s=5e-3)
    times, record = equations.sink_pulse_response(
        sink, step(1 * NS, 100e-6, until_s=41 * NS), 150 * NS)
    figures = inputs.sink_pulse(times, record[:, 0], pulse_at_s=1 * NS, end_s=41 * NS)
    # M5 holds 0.8 mA for the drive lag and the collectors 4 mA for both lags
    tail = 0.8 * MA * 1 * NS + 4 * MA * 3 * NS
    print(f"tail {figures['tail_c'] * 1e12:.3f} pC, closed form {tail * 1e12:.3f} pC")
    print(f"pulse {figures['charge_c'] * 1e12:.2f} pC, peak {figures['peak_a'] * 1e3:.3f} mA")
    assert figures["tail_c"] == pytest.approx(tail, rel=1e-2)
    assert figures["charge_c"] == pytest.approx(4.8 * MA * 40 * NS - tail, rel=1e-3)
    assert figures["peak_a"] == pytest.approx(4.8 * MA, rel=1e-3)


def test_sink_current_is_m5_plus_the_collectors():
    print("0.8 mA in M5 and 2 mA of collectors draw 2.8 mA from VLO")
    assert equations.sink_vlo_a(0.8 * MA, 2 * MA) == pytest.approx(2.8 * MA)
    slope = equations.base_slope_v_per_s(1 * MA, 0.7, 1e3, 0.1 * MA, 1e-12)
    print(f"base slope with 0.2 mA left over on 1 pF: {slope:.4g} V/s")
    assert slope == pytest.approx(2e8)
    assert equations.base_slope_v_per_s(0.5 * MA, 0.7, 1e3, 0.1 * MA, 1e-12) == \
        pytest.approx(-3e8)


def test_base_resistor_read_below_the_pnp_turn_on():
    print("a base sweep of 1111 Ohm and a diode reads R4 = 1111 Ohm")
    drop = np.linspace(0.0, 1.0, 201)
    node = drop / 1111.0 + 1e-16 * np.expm1(drop / 0.026)
    r4 = inputs.base_resistor_ohm(drop, node)
    print(f"R4 {r4:.1f} Ohm")
    assert r4 == pytest.approx(1111.0, rel=1e-3)


def test_sink_curves_from_the_block_records():
    print("the sink's curves follow from its base sweep, drive sweep and capacitances")
    base_v = 3.3 - np.linspace(0.0, 1.0, 201)
    drop = 3.3 - base_v
    node = drop / 1e3 + 1e-15 * np.expm1(drop / 0.026) / 10
    collector = 1e-15 * np.expm1(drop / 0.026)
    base = np.array([base_v, node + collector, node, collector])
    drive_a = np.linspace(0.0, 1e-3, 101)
    drive_v = 0.8 + 1e3 * drive_a
    drive_drop = np.interp(8 * drive_a, node, drop)
    drive = np.array([drive_a, 9 * drive_a, 8 * drive_a, drive_v, 3.3 - drive_drop])
    figures = {f"base_cap_f_{k}": 1e-12 * k for k in range(1, len(decks.base_cap_levels()) + 1)}
    figures.update({"sink_drive_v_1": 0.9, "sink_drive_cap_f_1": 0.3e-12,
                    "sink_drive_v_2": 1.5, "sink_drive_cap_f_2": 0.25e-12})
    sink = inputs.sink_curves(base, drive, figures)
    print(f"R4 {sink['r4_ohm']:.1f} Ohm, M5 at 1.0 V {sink['m5'](1.0) * 1e3:.4f} mA")
    assert sink["r4_ohm"] == pytest.approx(1e3, rel=1e-3)
    assert sink["m4"](1.0) == pytest.approx(0.2 * MA)
    assert sink["m5"](1.0) == pytest.approx(1.6 * MA, rel=1e-3)
    assert sink["base_cap"](decks.BASE_CAP_STEP_V) == pytest.approx(2e-12)
    assert sink["sink_drive_cap"](1.2) == pytest.approx(0.275e-12)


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
    model["m5"] = Curve("M5", [0.0, 2.0], [0.0, 16 * MA])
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


def test_ota_transfer_from_its_sweep():
    print("a sweep of 60 uS with an offset current reads 3 uA at 50 mV, zero at zero")
    swing = np.linspace(-0.2, 0.2, 201)
    transfer = inputs.ota_transfer(swing, 0.4e-6 + 60e-6 * np.clip(swing, -0.12, 0.12))
    assert transfer(0.0) == pytest.approx(0.0, abs=1e-12)
    assert equations.ota_output_a(transfer, 0.05) == pytest.approx(3e-6)
    assert equations.ota_output_a(transfer, -0.15) == pytest.approx(-7.2e-6)


def known_ota():
    return {"gm_s": 60e-6, "ro_ohm": 2.5e6, "rz_ohm": 7e4, "cc_f": 18e-12}


def test_ota_lags_fit_its_complex_response():
    print("the fit finds 70 fF and lags of 2.3 and 1.7 ns in a response made with them")
    ota = known_ota()
    frequency = np.logspace(5, 8, 121)
    response = equations.ota_model_response(frequency, ota, 70e-15, (1.7e-9, 2.3e-9))
    cout, lags = equations.ota_lag_fit(frequency, response, ota, 1e6, 3e7)
    print(f"Cout {cout * 1e15:.2f} fF, lags {lags[0] * 1e9:.2f} and {lags[1] * 1e9:.2f} ns")
    assert cout == pytest.approx(70e-15, rel=1e-2)
    assert lags[0] == pytest.approx(2.3e-9, abs=0.06e-9)
    assert lags[1] == pytest.approx(1.7e-9, abs=0.06e-9)
    cout, lags = equations.ota_lag_fit(
        frequency, equations.ota_model_response(frequency, ota, 140e-15, (0.0, 0.0)), ota,
        1e6, 3e7)
    assert cout == pytest.approx(140e-15, rel=1e-2) and lags == (0.0, 0.0)


def test_divider_capacitances_fit_its_response():
    print("the divider's response gives back Cff of 90 fF and 25 fF from FB to ground")
    r1, r2, cff, cfb = 244e3, 139e3, 90e-15, 25e-15
    frequency = np.logspace(3, 9, 121)
    s = 2j * math.pi * frequency
    response = (s * cff + 1 / r1) / (s * (cff + cfb) + 1 / r1 + 1 / r2)
    found = equations.divider_capacitances_f(frequency, response, r1, r2, 1e6, 3e7)
    print(f"Cff {found[0] * 1e15:.3f} fF, FB {found[1] * 1e15:.3f} fF")
    assert found == pytest.approx((cff, cfb), rel=1e-6)


def test_family_reads_linearly_in_vlo_in_either_order():
    print("curves of 1 and 3 at 3.3 and 3.5 V read 2 at 3.4 V and hold beyond")
    low, high = flat("at 3.3 V", 1.0), flat("at 3.5 V", 3.0)
    for family in (equations.Family("f", [3.3, 3.5], [low, high]),
                   equations.Family("f", [3.5, 3.3], [high, low])):
        assert family(0.0, 3.4) == pytest.approx(2.0)
        assert family(0.0, 3.6) == pytest.approx(3.0)
        assert family(0.0) == pytest.approx(1.0)
    with pytest.raises(ModelError, match="repeated"):
        equations.Family("f", [3.3, 3.3], [low, high])


def test_wire_loads_of_the_top_level():
    print("the top level of the case holds 100 fF on drive and 30 fF on out, none on vlo")
    path = CASES / "model_netlist.spice"
    assert inputs.top_level_capacitance(path, "drive") == pytest.approx(100e-15)
    assert inputs.top_level_capacitance(path, "out") == pytest.approx(30e-15)
    assert inputs.top_level_capacitance(path, "vlo") == 0.0
    assert inputs.has_subckt(path.read_text(), "hoisink_decap")
    assert not inputs.has_subckt(path.read_text(), "hoisink_bias")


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


def test_mim_between_two_nodes():
    print("the one MIM between g2 and ENB_INT is X4, in either order of its terminals")
    text = (CASES / "model_netlist.spice").read_text()
    assert blocks.mim_instance(text, "hoisink_stage", "g2", "enb_int") == "X4"
    assert blocks.mim_instance(text, "hoisink_stage", "ENB_INT", "G2") == "X4"
    with pytest.raises(BlockError, match="2 MIM instances"):
        blocks.mim_instance(text, "hoisink_stage", "g2", "vss")
    with pytest.raises(BlockError, match="0 MIM instances"):
        blocks.mim_instance(text, "hoisink_stage", "g2", "vlo")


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


def test_garbled_base_record_fails():
    print("a base sweep with a word in place of a collector current fails")
    with pytest.raises(BlockError, match="garbled"):
        blocks.read_columns(CASES / "model_base_garbled.txt", 4)


def test_base_sweep_without_its_low_part_fails():
    print("a base sweep that starts with the PNPs on cannot give R4")
    drop = np.linspace(0.5, 1.0, 51)
    with pytest.raises(BlockError, match="fewer than 4 points"):
        inputs.base_resistor_ohm(drop, drop / 1e3)


def test_missing_base_capacitance_fails():
    print("a run without one of the base capacitances fails")
    figures = {f"base_cap_f_{k}": 1e-12 for k in (1, 2, 4)}
    with pytest.raises(BlockError, match="base_cap_f_3"):
        inputs.level_curve("base capacitance", figures, None, "base_cap_f",
                           np.array([0.0, 0.02, 0.04, 0.06]))


def test_capacitance_that_is_not_positive_fails():
    print("a drive node capacitance of zero fails")
    figures = {"core_drive_v_1": 0.9, "core_drive_cap_f_1": 3e-13,
               "core_drive_v_2": 1.4, "core_drive_cap_f_2": 0.0}
    with pytest.raises(BlockError, match="not positive"):
        inputs.level_curve("drive node", figures, "core_drive_v", "core_drive_cap_f")


def test_short_sink_pulse_record_fails():
    print("a sink record that ends with the pulse fails")
    time = np.linspace(0, 40 * NS, 401)
    with pytest.raises(BlockError, match="100 ns after"):
        inputs.sink_pulse(time, np.full(401, 0.25 * MA))


def write_ota_records(folder, columns):
    frequency = np.logspace(0, 9, 91)
    gain = 170 / np.sqrt(1 + (frequency / 1e5) ** 2) + 4.7
    rows = [frequency, np.full(91, 1e-9), gain, gain] + columns(frequency, gain)
    (folder / "ota_ac.txt").write_text(
        "frequency x\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in zip(*rows)))
    (folder / "ota_gbw.txt").write_text(
        "frequency x\n" + "\n".join(f"{f:.6e} {1e8 / f:.6e}" for f in frequency))


def test_ota_record_without_its_complex_response_fails(tmp_path):
    print("an OTA run that wrote magnitudes only fails")
    write_ota_records(tmp_path, lambda frequency, gain: [])
    with pytest.raises(BlockError, match="real and imaginary"):
        inputs.ota_small_signal(tmp_path)


def test_ota_record_whose_columns_disagree_fails(tmp_path):
    print("an OTA run whose complex response is not that of OTA 1 fails")
    write_ota_records(tmp_path, lambda frequency, gain: [gain / 2, gain / 2, gain, gain])
    with pytest.raises(BlockError, match="does not match"):
        inputs.ota_small_signal(tmp_path)


def test_ota_transfer_that_falls_fails():
    print("an OTA sweep that falls with its input, as with the inputs swapped, fails")
    swing = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(BlockError, match="does not rise"):
        inputs.ota_transfer(swing, -60e-6 * swing)


def test_fits_of_garbled_responses_fail():
    print("a divider response with nan and an OTA response with too few points fail")
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(ModelError, match="nan"):
        equations.divider_capacitances_f(frequency, np.full(31, np.nan + 0j), 2e5, 1e5, 1e6, 3e7)
    with pytest.raises(ModelError, match="fewer than 4"):
        equations.ota_lag_fit(frequency, np.ones(31, complex), known_ota(), 1e9, 2e9)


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
