"""Equations of the hoisink model."""

import math

import numpy as np

BOLTZMANN_J_PER_K = 1.380649e-23
VLO_LOW_V = 3.22
VLO_HIGH_V = 3.38


class ModelError(Exception):
    pass


class Curve:
    """A measured curve y(x), read by linear interpolation inside its range."""

    def __init__(self, name, x, y):
        x, y = np.asarray(x, float), np.asarray(y, float)
        if len(x) < 2 or len(x) != len(y):
            raise ModelError(f"curve {name}: needs two or more points of equal length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"curve {name}: holds nan or inf")
        order = np.argsort(x)
        self.name, self.x, self.y = name, x[order], y[order]
        if np.any(np.diff(self.x) <= 0):
            raise ModelError(f"curve {name}: repeated abscissa")

    def __call__(self, x):
        return np.interp(x, self.x, self.y)

    def slope(self, x, step):
        return (self(x + step) - self(x - step)) / (2 * step)

    def inverse(self, y):
        """x at which the curve reaches y, for a rising curve."""
        if np.any(np.diff(self.y) < 0):
            raise ModelError(f"curve {self.name}: not monotonic, cannot invert")
        if not self.y[0] <= y <= self.y[-1]:
            raise ModelError(f"curve {self.name}: {y:.4g} is outside "
                             f"{self.y[0]:.4g} to {self.y[-1]:.4g}")
        return float(np.interp(y, self.y, self.x))


class Family:
    """Curves y(x) measured at several levels of VLO, read linearly between the levels."""

    def __init__(self, name, levels_v, curves):
        if len(levels_v) != len(curves) or not curves:
            raise ModelError(f"{name}: needs one curve for each VLO level")
        order = np.argsort(levels_v)
        self.name = name
        self.levels_v = np.asarray(levels_v, float)[order]
        self.curves = [curves[k] for k in order]
        if np.any(np.diff(self.levels_v) <= 0):
            raise ModelError(f"{name}: repeated VLO level")

    def __call__(self, x, vlo_v=None):
        """y at x, linear in VLO between the levels and held beyond them."""
        if vlo_v is None or len(self.curves) == 1:
            return float(self.reference(x))
        values = [float(curve(x)) for curve in self.curves]
        return float(np.interp(vlo_v, self.levels_v, values))

    @property
    def reference(self):
        """The curve at the level nearest 3.3 V."""
        return self.curves[int(np.argmin(np.abs(self.levels_v - 3.3)))]


# Static error

def target_vlo_v(vref_v, ratio):
    """VREF x (1 + R1/R2), the ratio being R2 / (R1 + R2)."""
    return vref_v / ratio


def gain_error_input_v(vout_v, vout_standing_v, dc_gain):
    """Input difference that the OTA needs to move its output off the standing level."""
    return (vout_v - vout_standing_v) / dc_gain


def regulated_vlo_v(vref_v, offset_v, gain_error_v, ratio):
    """VLO at which FB equals VREF plus the OTA's input errors."""
    return (vref_v + offset_v + gain_error_v) / ratio


def sink_vsg_v(total_a, m1, local):
    """Source-gate voltage of M1 and M2 at which M1 and the local path carry total_a."""
    return Curve("M1 plus local path", m1.x, m1.y + local(m1.x)).inverse(total_a)


def static_point(inputs, load_a):
    """DC operating point at a steady load current into VLO."""
    vlo_v = target_vlo_v(inputs["vref_v"], inputs["ratio"])
    for _ in range(4):
        total_a = inputs["standing"](vlo_v) + load_a
        vsg_v = sink_vsg_v(total_a, inputs["m1"], inputs["local"])
        m3_a = float(inputs["m1"](vsg_v))
        vout_v = inputs["m3"].inverse(m3_a)
        vout_standing_v = inputs["m3"].inverse(inputs["m3_standing_a"])
        gain_v = gain_error_input_v(vout_v, vout_standing_v, inputs["dc_gain"])
        vlo_v = regulated_vlo_v(inputs["vref_v"], inputs["offset_v"], gain_v, inputs["ratio"])
    return {"vlo_v": vlo_v, "vsg_v": vsg_v, "vout_v": vout_v, "m3_a": m3_a,
            "gain_error_v": gain_v, "vg2_v": vlo_v - vsg_v}


def held_gate_point(inputs, vlo_v, load_a=0.0):
    """DC point with the OTA output held at the level that puts VLO at vlo_v."""
    total_a = inputs["standing"](vlo_v) + load_a
    vsg_v = sink_vsg_v(total_a, inputs["m1"], inputs["local"])
    m3_a = float(inputs["m1"](vsg_v))
    return {"vlo_v": vlo_v, "vsg_v": vsg_v, "vout_v": inputs["m3"].inverse(m3_a),
            "m3_a": m3_a, "gain_error_v": 0.0, "vg2_v": vlo_v - vsg_v}


def static_error_mv(inputs, load_a, target_v=3.300):
    return (static_point(inputs, load_a)["vlo_v"] - target_v) * 1e3


# OTA from its block runs

def ota_parameters(dc_gain, mid_gain, zero_hz, gbw_hz, cc_f, current_limit_a):
    """Gm, output resistance, Rz and output capacitance of the OTA with its Rz-Cc network."""
    rz_ohm = 1 / (2 * math.pi * zero_hz * cc_f)
    gm_s = mid_gain / rz_ohm
    ro_ohm = dc_gain / gm_s
    gm_s = mid_gain * (1 / rz_ohm + 1 / ro_ohm)
    return {"gm_s": gm_s, "ro_ohm": ro_ohm, "rz_ohm": rz_ohm, "cc_f": cc_f,
            "cout_f": gm_s / (2 * math.pi * gbw_hz), "limit_a": current_limit_a}


def ota_model_response(frequency_hz, ota, cout_f, lags_s):
    """OUT per volt at the OTA input: Gm behind two lags, into Ro, Cout and Rz-Cc."""
    s = 2j * math.pi * np.asarray(frequency_hz, float)
    load_s = 1 / ota["ro_ohm"] + s * cout_f + 1 / (ota["rz_ohm"] + 1 / (s * ota["cc_f"]))
    return ota["gm_s"] / ((1 + s * lags_s[0]) * (1 + s * lags_s[1])) / load_s


def ota_lag_fit(frequency_hz, response, ota, low_hz, high_hz, longest_s=10e-9, step_s=0.1e-9):
    """Output capacitance and two lags that match the OTA's complex response best in a band."""
    frequency_hz = np.asarray(frequency_hz, float)
    response = np.asarray(response, complex)
    band = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    if np.count_nonzero(band) < 4:
        raise ModelError(f"OTA response: fewer than 4 points from {low_hz:g} to {high_hz:g} Hz")
    f, measured = frequency_hz[band], response[band]
    if np.any(measured == 0) or not np.all(np.isfinite(measured)):
        raise ModelError("OTA response: holds zero, nan or inf")
    s = 2j * math.pi * f
    rest_s = 1 / ota["ro_ohm"] + 1 / (ota["rz_ohm"] + 1 / (s * ota["cc_f"]))
    grid = np.arange(0.0, longest_s + step_s / 2, step_s)
    best = None
    for first_s in grid:
        for second_s in grid[grid <= first_s + step_s / 2]:
            # solve Cout by least squares for these lags, then score in log magnitude and phase
            lags = (float(first_s), float(second_s))
            capacitive = ota["gm_s"] / (measured * (1 + s * lags[0]) * (1 + s * lags[1])) - rest_s
            cout_f = float(np.real(np.sum(np.conj(s) * capacitive)) / np.sum(np.abs(s) ** 2))
            if cout_f <= 0:
                continue
            model = ota_model_response(f, ota, cout_f, lags)
            error = float(np.sum(np.abs(np.log(model / measured)) ** 2))
            if best is None or error < best[0]:
                best = (error, cout_f, lags)
    if best is None:
        raise ModelError("OTA response: no positive output capacitance fits it")
    return best[1], best[2]


def divider_capacitances_f(frequency_hz, response, r1_ohm, r2_ohm, low_hz, high_hz):
    """Cff and the capacitance from FB to ground that match FB per volt of VLO in a band."""
    frequency_hz = np.asarray(frequency_hz, float)
    response = np.asarray(response, complex)
    band = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    if np.count_nonzero(band) < 4:
        raise ModelError(f"divider response: fewer than 4 points from {low_hz:g} to {high_hz:g} Hz")
    h, s = response[band], 2j * math.pi * frequency_hz[band]
    if not np.all(np.isfinite(h)):
        raise ModelError("divider response: holds nan or inf")
    # H (s (Cff + Cfb) + G1 + G2) = s Cff + G1, linear in Cff and Cfb
    matrix = np.column_stack([s * (h - 1), s * h])
    target = (1 - h) / r1_ohm - h / r2_ohm
    stacked = np.vstack([matrix.real, matrix.imag])
    (cff_f, cfb_f), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                         rcond=None)
    if cff_f <= 0 or cfb_f < 0:
        raise ModelError(f"divider response: no positive Cff and FB capacitance fit it "
                         f"({cff_f:.3g}, {cfb_f:.3g} F)")
    return float(cff_f), float(cfb_f)


def ota_output_a(transfer, input_v):
    """Output current of the OTA at an input difference, from its swept transfer."""
    return float(transfer(input_v))


def divider_resistors_ohm(thermal_v_per_rthz, ratio, temp_c):
    """R1 and R2 from the divider's white noise at FB, 4kT (R1 || R2), and its ratio."""
    parallel_ohm = thermal_v_per_rthz ** 2 / (4 * BOLTZMANN_J_PER_K * (temp_c + 273.15))
    return parallel_ohm / ratio, parallel_ohm / (1 - ratio)


# Load edge

def charge_balance_a_per_f(load_a, standing_a, sink_a, capacitance_f):
    """C dV/dt = I_load + I_stand - I_sink."""
    return (load_a + standing_a - sink_a) / capacitance_f


def g2_slope_v_per_s(m1_a, m3_a, c_g2_f):
    """C_G2 dV_G2/dt = I_M1(VLO - V_G2) - I_M3."""
    return (m1_a - m3_a) / c_g2_f


def drive_slope_v_per_s(drive_a, m4_a, c_drive_f):
    """C_D dV_D/dt = I_drive - I_M4(V_D)."""
    return (drive_a - m4_a) / c_drive_f


def base_slope_v_per_s(m5_a, base_drop_v, r4_ohm, base_a, c_base_f):
    """C_B du/dt = I_M5 - u/R4 - I_B(u), with u = VLO - V_B."""
    return (m5_a - base_drop_v / r4_ohm - base_a) / c_base_f


def sink_vlo_a(m5_a, collector_a):
    """Current out of VLO into the sink, M5 through R4 and the base plus the collectors."""
    return m5_a + collector_a


def sink_derivatives(drive_a, vd, u, sink, c_drive_f):
    """Drive node and base of the sink, and its current out of VLO."""
    m5_a = float(sink["m5"](vd))
    dvd = drive_slope_v_per_s(drive_a, float(sink["m4"](vd)), c_drive_f)
    du = base_slope_v_per_s(m5_a, u, sink["r4_ohm"], float(sink["base_current"](u)),
                            float(sink["base_cap"](u)))
    return dvd, du, sink_vlo_a(m5_a, float(sink["collector"](u)))


def sink_state(drive_a, sink):
    """DC drive node voltage and base drop of the sink at a steady drive."""
    vd = sink["m4"].inverse(drive_a)
    m5_a = float(sink["m5"](vd))
    x = sink["base_current"].x
    node = Curve("base node", x, x / sink["r4_ohm"] + sink["base_current"].y)
    return vd, node.inverse(m5_a)


def sink_pulse_response(sink, drive, duration_s, step_s=10e-12):
    """Current out of VLO, drive node and base drop of the sink alone on a drive, VLO held."""
    vd, u = sink_state(float(drive(0.0)), sink)
    c_drive = sink["sink_drive_cap"]
    count = int(round(duration_s / step_s))
    times = np.arange(count + 1) * step_s
    record = np.empty((count + 1, 3))
    for k in range(count + 1):
        t = times[k]
        dvd, du, current = sink_derivatives(float(drive(t)), vd, u, sink, float(c_drive(vd)))
        record[k] = current, vd, u
        if k == count:
            break
        guess_vd, guess_u = vd + step_s * dvd, u + step_s * du
        dvd_end, du_end, _ = sink_derivatives(float(drive(t + step_s)), guess_vd, guess_u, sink,
                                              float(c_drive(guess_vd)))
        vd += 0.5 * step_s * (dvd + dvd_end)
        u += 0.5 * step_s * (du + du_end)
    return times, record


def edge_derivatives(t_s, state, inputs, ota, point, g2_free=True, ota_active=True):
    vlo, vg2, fb, vout, vcc, vd, u, first_a, ota_a = state
    # read the block curves at this state
    vsg = vlo - vg2
    m1_a = float(inputs["m1"](vsg))
    m2_a = inputs["m2_family"](vsg, vlo)
    m3_a = float(inputs["m3"](vout))
    load_a = inputs["load"](t_s, vlo)

    # charge the drive node and the sink's base
    dvd, du, sink_a = sink_derivatives(m2_a, vd, u, inputs, float(inputs["drive_cap"](vd)))

    # balance the charge on VLO and G2
    dvlo = charge_balance_a_per_f(load_a, float(inputs["standing"](vlo)), m1_a + m2_a + sink_a,
                                  inputs["c_vlo_f"])
    dvg2 = g2_slope_v_per_s(m1_a, m3_a, inputs["c_g2_f"]) if g2_free else 0.0

    # charge FB through R1 and Cff from VLO, against R2 and the OTA input
    r1, r2 = inputs["r1_ohm"], inputs["r2_ohm"]
    c_fb = inputs["cff_f"] + inputs["cfb_f"] + inputs["cin_f"]
    dfb = (inputs["cff_f"] * dvlo + (vlo - fb) / r1 - fb / r2) / c_fb

    # drive OUT about its standing level into Ro, Rz and Cc, the OTA's current behind two lags
    dfirst = dota = dvout = dvcc = 0.0
    if ota_active:
        target_a = ota_output_a(ota["transfer"], fb - point["fb_v"])
        first_s, second_s = ota.get("lags_s", (0.0, 0.0))
        if first_s > 0:
            dfirst = (target_a - first_a) / first_s
        else:
            first_a = target_a
        if second_s > 0:
            dota = (first_a - ota_a) / second_s
        else:
            ota_a = first_a
        dvout = (ota_a - (vout - point["vout_v"]) / ota["ro_ohm"]
                 - (vout - vcc) / ota["rz_ohm"]) / ota["cout_f"]
        dvcc = (vout - vcc) / ota["rz_ohm"] / ota["cc_f"]
    return np.array([dvlo, dvg2, dfb, dvout, dvcc, dvd, du, dfirst, dota])


def edge_response(inputs, ota, duration_s, step_s=20e-12, g2_free=True, ota_active=True,
                  point=None):
    """VLO through one load edge, by Heun's method from the DC point before it."""
    if point is None:
        point = static_point(inputs, inputs["load"](0.0))
    point = dict(point)
    vlo0 = point["vlo_v"]
    vsg0 = point["vsg_v"]
    point["fb_v"] = vlo0 * inputs["ratio"]
    vd0, u0 = sink_state(float(inputs["m2"](vsg0)), inputs)
    state = np.array([vlo0, vlo0 - vsg0, point["fb_v"], point["vout_v"], point["vout_v"],
                      vd0, u0, 0.0, 0.0])

    count = int(round(duration_s / step_s))
    times = np.arange(count + 1) * step_s
    record = np.empty((count + 1, len(state)))
    record[0] = state
    for k in range(count):
        t = times[k]
        slope = edge_derivatives(t, state, inputs, ota, point, g2_free, ota_active)
        guess = state + step_s * slope
        slope_end = edge_derivatives(t + step_s, guess, inputs, ota, point, g2_free, ota_active)
        state = state + 0.5 * step_s * (slope + slope_end)
        record[k + 1] = state
    return times, record, point


def excursions_mv(times, vlo, reference_v):
    """Peak rise and peak fall of VLO against its level before the edge."""
    rise = max(float(np.max(vlo)) - reference_v, 0.0)
    fall = max(reference_v - float(np.min(vlo)), 0.0)
    return rise * 1e3, fall * 1e3


# Noise

def loop_response(frequency_hz, inputs, ota, point):
    """VLO per volt at the OTA input, from the small-signal loop at the standing point."""
    vsg = point["vsg_v"]
    g_m1 = float(inputs["m1"].slope(vsg, 2e-3))
    g_m2 = float(inputs["m2"].slope(vsg, 2e-3))
    g_m3 = float(inputs["m3"].slope(point["vout_v"], 2e-3))
    g_stand = -float(inputs["standing"].slope(point["vlo_v"], 2e-2))
    vd, u = sink_state(float(inputs["m2"](vsg)), inputs)
    g_m4 = float(inputs["m4"].slope(vd, 2e-3))
    g_m5 = float(inputs["m5"].slope(vd, 2e-3))
    g_base = 1 / inputs["r4_ohm"] + float(inputs["base_current"].slope(u, 2e-3))
    g_collector = float(inputs["collector"].slope(u, 2e-3))
    c_drive = float(inputs["drive_cap"](vd))
    c_base = float(inputs["base_cap"](u))
    r1, r2 = inputs["r1_ohm"], inputs["r2_ohm"]
    response = np.empty(len(frequency_hz), complex)
    for k, f in enumerate(frequency_hz):
        s = 2j * math.pi * f
        first_s, second_s = ota.get("lags_s", (0.0, 0.0))
        gm_s = ota["gm_s"] / ((1 + s * first_s) * (1 + s * second_s))
        # unknowns: VLO, G2, FB, OUT, Cc, drive node, base drop
        a = np.zeros((7, 7), complex)
        b = np.zeros(7, complex)
        a[0] = [s * inputs["c_vlo_f"] + g_stand + g_m1 + g_m2, -(g_m1 + g_m2), 0, 0, 0,
                g_m5, g_collector]
        a[1] = [-g_m1, s * inputs["c_g2_f"] + g_m1, 0, g_m3, 0, 0, 0]
        a[2] = [-(s * inputs["cff_f"] + 1 / r1), 0,
                s * (inputs["cff_f"] + inputs["cfb_f"] + inputs["cin_f"]) + 1 / r1 + 1 / r2,
                0, 0, 0, 0]
        a[3] = [0, 0, -gm_s,
                s * ota["cout_f"] + 1 / ota["ro_ohm"] + 1 / ota["rz_ohm"], -1 / ota["rz_ohm"],
                0, 0]
        a[4] = [0, 0, 0, -1 / ota["rz_ohm"], s * ota["cc_f"] + 1 / ota["rz_ohm"], 0, 0]
        a[5] = [-g_m2, g_m2, 0, 0, 0, s * c_drive + g_m4, 0]
        a[6] = [0, 0, 0, 0, 0, -g_m5, s * c_base + g_base]
        b[3] = gm_s
        response[k] = np.linalg.solve(a, b)[0]
    return response


def integrated_noise_vrms(frequency_hz, density_v_per_rthz, low_hz, high_hz):
    """Root of the density squared, integrated over low_hz to high_hz."""
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 400)
    power = np.interp(np.log(grid), np.log(frequency_hz), density_v_per_rthz ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def vlo_noise_vrms(inputs, ota, point, low_hz=1e4, high_hz=1e7):
    """Divider and OTA input noise through the loop's noise gain."""
    frequency = inputs["ota_noise"].x
    input_density = np.sqrt(inputs["ota_noise"](frequency) ** 2
                            + inputs["divider_noise"](frequency) ** 2)
    gain = np.abs(loop_response(frequency, inputs, ota, point))
    return integrated_noise_vrms(frequency, gain * input_density, low_hz, high_hz)


# Yield

def normal_share(low, high, mean, sigma):
    """Share of a normal distribution between low and high."""
    if sigma <= 0:
        return 1.0 if low <= mean <= high else 0.0
    below = 0.5 * (1 + math.erf((low - mean) / (sigma * math.sqrt(2))))
    above = 0.5 * (1 + math.erf((high - mean) / (sigma * math.sqrt(2))))
    return above - below


def vlo_sigma_v(offset_sigma_v, ratio_sigma, ratio, vlo_v):
    """Spread of VLO from the offset and the divider ratio, taken as independent."""
    return math.hypot(offset_sigma_v / ratio, vlo_v * ratio_sigma / ratio)


def static_yield_pct(vlo_means_v, vlo_sigma, low_v=VLO_LOW_V, high_v=VLO_HIGH_V):
    """Share of parts with VLO inside the window at every load, the worst load setting it."""
    return 100 * min(normal_share(low_v, high_v, mean, vlo_sigma) for mean in vlo_means_v)
