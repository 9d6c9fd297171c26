# hoisink model

The model in model/ predicts the static error, the overshoot and undershoot of one load edge, the VLO noise and the yield of static accuracy from a few equations. Every parameter comes from block runs at the same corner and on the same netlists as the regulator's own benches, so the stage and sink are their C-only extraction and the bias block, OTA, divider and decap are schematic. The model uses numpy only.

## Running it

| Command | What it runs | What it prints |
|---|---|---|
| `signoff sim signoff/hoisink.toml model --corner tt` | the block decks, the model, and benches/burst.sp, benches/static.sp and benches/noise.sp on the whole regulator | the model's inputs, each figure of the model beside the transistors' figure, and overshoot_error_mv |
| `signoff sim signoff/hoisink.toml yield --corner tt -j 2` | three mismatch samples, each with 12 OTA and 24 divider instances in one deck | the spreads of offset and ratio, the mean VLO at both loads and static_yield_pct |
| `make model-core` | the core alone on one edge with GATE held, G2 free (benches/core_edge.sp) and G2 clamped (benches/model/core_clamped.sp), at tt | the model's and the transistors' rise for both cases |
| `make test` | tests/test_model.py among the other unit tests | |

The row model_agreement holds overshoot_error_mv, the distance between the model's overshoot and the burst's, to 25 mV at every corner. It is part of `signoff run signoff/hoisink.toml`. The row static_yield is a stretch row and gates nothing. Note that `signoff sim` runs the samples of the yield row in parallel unless you give it `-j`.

The model bench takes 2.5 to 3 minutes of one core at each corner, of which the transistor burst is about 2 minutes and the two block decks about 13 s. Each yield sample takes about 28 s of one core. Under mismatch the setup time of a deck grows with the square of its OTA count (4 s for 12 instances, 22 s for 24 at tt), so the yield deck holds 12 OTAs.

## Block runs

Two decks are written into the run folder. Each includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a drawn block is simulated from its extraction.

| Deck | Blocks | Analyses | Model inputs |
|---|---|---|---|
| ota | 4 OTAs, each with a servo that sets M3 to 21 uA, one OTA overdriven with OUT held, 4 dividers with VLO held | op, ac, noise, ac with Cc removed | offset, DC gain, mid-band gain, zero, GBW, input capacitance, output current limit, input noise, divider ratio, divider noise at FB |
| core | stage with G2 held by a source and the sink behind it, the sink alone on a current drive, one divider, the decap, the load fixture with VLO held, one MIM unit of each size | op, dc sweeps, tran | M1, M2 and local-path currents against the source-gate voltage of M2, M3 against its gate, standing current against VLO, sink current against drive (mirror ratio), sink lag, load current of one rising edge, MIM capacitance |

C_G2 and the decap are read from the netlist. The model sums every MIM unit and extracted capacitor on the node and takes the capacitance of a unit from the probe in the core deck at that corner. Rz comes from the zero and Cc, Gm from the mid-band gain, Ro from the DC gain and the output capacitance from the GBW. R1 and R2 come from the divider's white noise, which is 4kT (R1 || R2), and its ratio.

## Equations

**Static error.** With ratio = R2 / (R1 + R2),

    VLO = (VREF + Vos + (V_OUT(I_M3) - V_OUT(21 uA)) / A0) / ratio

At a load I_L, the source-gate voltage of M1 and M2 is the one at which I_M1 + I_local = I_stand(VLO) + I_L, M3 carries I_M1, and its gate voltage V_OUT is read from M3's curve. The model prints the error at 0 and 4 mA and the share of it that comes from the finite DC gain.

**Load edge.** The model integrates six states by Heun's method in 20 ps steps for 300 ns, from the DC point before the edge:

    C_VLO dVLO/dt   = I_load(t) + I_stand(VLO) - I_M1(VSG) - I_M2(VSG) - I_mirror
    C_G2 dV_G2/dt   = I_M1(VSG) - I_M3(V_OUT),                  VSG = VLO - V_G2
    tau dI_mirror/dt = I_local(VSG) - I_M2(VSG) - I_mirror
    (C_ff + C_in) dFB/dt = C_ff dVLO/dt + (VLO - FB)/R1 - FB/R2
    C_out dV_OUT/dt = I_lim tanh(Gm (FB - FB0) / I_lim) - (V_OUT - V_OUT0)/Ro - (V_OUT - V_Cc)/Rz
    Cc dV_Cc/dt     = (V_OUT - V_Cc)/Rz

I_local is the current of M2 and the sink together, so the lag (tau, from the sink's step response) acts on the mirror and the PNP base only. G2 is free in the plateau of the edge, as in the circuit. I_load(t) is the fixture's current into VLO held at 3.3 V. Overshoot and undershoot are the largest rise and fall of VLO against its level before the edge.

**Noise.** The same equations, linearised at the standing point, give VLO per volt at the OTA input, H(f). The divider's noise at FB adds at the same point, so

    v_VLO^2 = integral from 10 kHz to 10 MHz of |H(f)|^2 (e_OTA(f)^2 + e_div(f)^2) df

**Yield.** Each mismatch sample gives the standard deviation of the offset over 12 OTAs and of the ratio over 24 dividers. With both taken as independent,

    sigma_VLO^2 = (sigma_Vos / ratio)^2 + (VLO sigma_ratio / ratio)^2

and the yield is the share of a normal distribution about the mean VLO that lies within 3.22 to 3.38 V, at the worse of 0 and 4 mA.

## Inputs per corner

From the model bench of `signoff run --release signoff/hoisink.toml` on 2026-12-23, in a clean clone at commit afb2c92. The corners load no mismatch, so the four OTA instances of a deck are identical and the offset is the systematic one.

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain | 170.7 | 163.0 | 146.9 |
| OTA offset at 21 uA in M3 (mV) | 0.30 | 0.93 | -0.57 |
| OTA GBW with Cc removed (MHz) | 72.8 | 82.4 | 62.7 |
| OTA Gm (uS) | 63.5 | 69.3 | 54.1 |
| OTA output current limit (uA) | 7.85 | 8.45 | 7.14 |
| divider ratio | 0.36364 | 0.36364 | 0.36364 |
| mirror ratio below the PNP turn-on | 8.21 | 8.18 | 8.30 |
| drive at which the PNPs turn on (uA) | 80 | 90 | 70 |
| sink lag (ns) | 2.69 | 2.45 | 3.02 |
| standing current at 3.300 V (uA) | 285.3 | 221.7 | 357.4 |
| C_G2 (pF) | 25.79 | 28.85 | 22.89 |
| decap (pF) | 300.0 | 336.6 | 265.3 |
| load peak (mA) | 8.52 | 4.78 | 11.46 |

## Model against the transistors

The same run. The transistor figures come from the runs that the model bench makes itself: the burst (benches/burst.sp, measured by tools/burst_metrics.py), benches/static.sp and benches/noise.sp, on the extracted stage and sink and the schematic of the other blocks. The noise of the transistors is the .noise estimate of benches/noise.sp.

| Figure | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|
| overshoot (mV) | 124.7 | 135.3 | 106.0 | 113.4 | 134.9 | 154.2 |
| overshoot_error_mv | 10.6 | | 7.4 | | 19.3 | |
| undershoot (mV) | 2.8 | 6.1 | 5.9 | 6.2 | 2.0 | 11.1 |
| static error at 0 mA (mV) | +0.81 | +0.38 | +2.33 | +2.86 | -1.32 | -2.90 |
| static error at 4 mA (mV) | +3.55 | +3.77 | +5.41 | +6.28 | +1.47 | +0.56 |
| VLO noise, 10 kHz to 10 MHz (uVrms) | 306.1 | 305.7 | 276.4 | 263.9 | 339.8 | 351.8 |

The model holds the overshoot within 19.3 mV at every corner, against the 25 mV of the agreement row, and it reads low at all three. Before R4 was raised to about 1.1 kOhm and the PNP array cut to 20 devices (doc/crossings.md), the same model came within 6 mV. Its sink is a static curve of drive behind one first-order lag taken from a single drive step, and the likeliest cause is that this lag no longer holds the slower base of the larger R4, which was not investigated further. It also underestimates the undershoot at tt and ff_hot by 3 to 9 mV, because a first-order lag does not hold the charge that the PNP bases keep after the pulse. Of the static error at 4 mA, about 3 mV at VLO comes from the OTA's finite DC gain.

In the whole regulator the OTA pulls G2 down through M3 during the edge, so the model's G2 rises by only 13 mV at tt (6 mV at ss_cold, 19 mV at ff_hot).

## Core alone

`make model-core` on 2026-12-23 in the clean clone at commit afb2c92 (`signoff sim sweeps/extra.toml model_core --corner tt`, extracted stage and sink). The model runs with the OTA output held at the level that sets VLO to 3.300 V and the load edge read from the PWL source of benches/core_edge.sp.

| Case | Model (mV) | Extracted core (mV) | Distance (mV) |
|---|---|---|---|
| rise of VLO, G2 free | 158.0 | 153.4 | 4.6 |
| rise of VLO, G2 clamped | 117.7 | 125.6 | 7.9 |
| rise of G2, G2 free | 89.5 | 82.9 | 6.6 |

A model that holds G2 would predict the clamped figure for the free core and miss it by about 28 to 36 mV. Both cases are rows of sweeps/extra.toml with a limit of 25 mV.

## Static yield

From the yield bench of the same release run, schematic OTA and divider.

| Sample | Offset sigma (mV) | Ratio sigma (ppm) | VLO sigma (mV) | Mean VLO at 0 and 4 mA (V) | static_yield_pct |
|---|---|---|---|---|---|
| 1 | 3.34 | 443 | 10.0 | 3.3031, 3.3059 | 100.0 |
| 2 | 3.27 | 386 | 9.7 | 3.3008, 3.3034 | 100.0 |
| 3 | 3.82 | 476 | 11.4 | 3.3076, 3.3104 | 100.0 |

Twelve offsets give the sigma to about 20 %. Even the widest sample puts the window 6.1 sigma from the mean, so the yield reads 100 % to six decimals. The 30-sample rows of benches/static.sp hold VLO within 3.280 to 3.316 V, which agrees with a sigma near 8 mV.

## Limits of the model

* The load current is taken with VLO held at 3.3 V, although the fixture draws less as VLO rises (doc/load.md).
* The OTA's output clamps are not modelled. In scratch probe runs of the burst at six corners OUT rose by at most about 0.3 V during an edge, where the high clamp, set near 1 mA of M3 current, does not act.
* C_G2 holds the MIM units and the extracted wiring, not the gate capacitance of M1 and M2.
* For the core alone the standing current is that of the divider block, which also carries the divider's own current and R3, about 4 uA less than the core bench's bare resistor.
