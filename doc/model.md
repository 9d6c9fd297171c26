# hoisink model

The model in model/ predicts the static error, the overshoot and undershoot of one load edge, the VLO noise and the yield of static accuracy from a few equations. Every parameter comes from block runs at the same corner and on the same netlists as the regulator's own benches, so the stage and sink are their C-only extraction and the bias block, OTA, divider and decap are schematic. No parameter is fitted to the burst. The model uses numpy only.

## Running it

| Command | What it runs | What it prints |
|---|---|---|
| `signoff sim signoff/hoisink.toml model --corner tt` | the block decks, the model, and benches/burst.sp, benches/static.sp and benches/noise.sp on the whole regulator | the model's inputs, each figure of the model beside the transistors' figure, the sink term beside the sink's own run, and overshoot_error_mv |
| `signoff sim sweeps/crossings.toml model --corner ss_hot_high` | the same at one corner crossing | the same |
| `signoff sim signoff/hoisink.toml yield --corner tt -j 2` | three mismatch samples, each with 12 OTA and 24 divider instances in one deck | the spreads of offset and ratio, the mean VLO at both loads and static_yield_pct |
| `make model-core` | the core alone on one edge with GATE held, G2 free (benches/core_edge.sp) and G2 clamped (benches/model/core_clamped.sp), at tt | the model's and the transistors' rise for both cases |
| `make test` | tests/test_model.py among the other unit tests | |

The row model_agreement holds overshoot_error_mv, the distance between the model's overshoot and the burst's, to 25 mV at every corner. It is part of `signoff run signoff/hoisink.toml`. The row static_yield is a stretch row and gates nothing. Note that `signoff sim` runs the samples of the yield row in parallel unless you give it `-j`.

The model bench takes 3.5 to 4 minutes of one core at each corner, of which the transistor burst is about 2 minutes and the two block decks about 35 s. Each yield sample takes about 28 s of one core. Under mismatch the setup time of a deck grows with the square of its OTA count (4 s for 12 instances, 22 s for 24 at tt), so the yield deck holds 12 OTAs.

## Block runs

Two decks are written into the run folder. Each includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so a drawn block is simulated from its extraction.

| Deck | Blocks | Analyses | Model inputs |
|---|---|---|---|
| ota | the bias block, 4 OTAs biased from it, each with a servo that sets M3 to 21 uA, one OTA with OUT held, 4 dividers with VLO held | op, ac, noise, ac with Cc removed, dc sweep of the input of the OTA with OUT held | offset, DC gain, mid-band gain, zero, GBW, complex response of OUT, input capacitance, output current against input, input noise, divider ratio, divider noise and complex response at FB |
| core | stage with G2 held by a source and the sink behind it, the same with VLO at 3.5 V, the sink alone on a current drive, the sink with its base held, one divider, the decap, the load fixture with VLO held at 3.2, 3.3 and 3.5 V, one MIM unit of each size | op, dc sweeps, ac at single points, tran | M1, M2 and local-path currents against the source-gate voltage of M2, M3 against its gate, standing current against VLO, drive node voltage, base drop and sink current against drive, base node and collector currents against base drop, base capacitance against base drop, drive node capacitance, sink current on a drive pulse of the load's shape, load current of one rising edge, MIM capacitance |

The OTAs take their bias from the bias block because its current moves with the corner (7.1 uA at ss_cold, 10.1 uA at tt and 14.8 uA at ff_hot in the operating point of the OTA deck) and the OTA's Gm with it. A bench whose netlist holds no bias block (the core alone) biases them with an ideal 10 uA instead, and the log says which. The base of the sink is reached by its net name B, so a sink whose base net is renamed makes the core deck fail.

C_G2 and the decap are read from the netlist. The model sums every MIM unit and extracted capacitor on the node and takes the capacitance of a unit from the probe in the core deck at that corner. It adds the wire loads that cells/hoisink.spice places on VLO, OUT, FB and the drive net, which no block deck holds. Rz comes from the zero and Cc, Gm from the mid-band gain and Ro from the DC gain. R1 and R2 come from the divider's white noise, which is 4kT (R1 || R2), and its ratio.

## Equations

**Static error.** With ratio = R2 / (R1 + R2),

    VLO = (VREF + Vos + (V_OUT(I_M3) - V_OUT(21 uA)) / A0) / ratio

At a load I_L, the source-gate voltage of M1 and M2 is the one at which I_M1 + I_local = I_stand(VLO) + I_L, M3 carries I_M1, and its gate voltage V_OUT is read from M3's curve. The model prints the error at 0 and 4 mA and the share of it that comes from the finite DC gain.

**Load edge.** The model integrates nine states by Heun's method in 20 ps steps for 300 ns, from the DC point before the edge:

    C_VLO dVLO/dt   = I_load(t, VLO) + I_stand(VLO) - I_M1(VSG) - I_M2(VSG, VLO) - I_M5(V_D) - I_C(u)
    C_G2 dV_G2/dt   = I_M1(VSG) - I_M3(V_OUT),                   VSG = VLO - V_G2
    C_D dV_D/dt     = I_M2(VSG, VLO) - I_M4(V_D)
    C_B(u) du/dt    = I_M5(V_D) - u/R4 - I_B(u),                 u = VLO - V_B
    (C_ff + C_FB + C_in) dFB/dt = C_ff dVLO/dt + (VLO - FB)/R1 - FB/R2
    tau_1 dI_1/dt   = I_OTA(FB - FB0) - I_1
    tau_2 dI_2/dt   = I_1 - I_2
    C_out dV_OUT/dt = I_2 - (V_OUT - V_OUT0)/Ro - (V_OUT - V_Cc)/Rz
    Cc dV_Cc/dt     = (V_OUT - V_Cc)/Rz

The sink draws I_M5 + I_C(u) from VLO. M2 charges the drive net V_D against the M4 diode, and M5 pulls the base down through R4 until the PNPs turn on. C_B(u) holds the junction and diffusion charge of the 20 PNP bases, which grows from about 0.55 pF at standing to 30 pF at a drop of 0.8 V. That charge keeps the collectors on after the drive falls, and this tail sets the undershoot. I_M4 and I_M5 against V_D come from the drive sweep of the sink alone, R4 from the base node current below a drop of 0.3 V, I_B and I_C from the sweep with the base held, C_B from an ac point at 1 MHz at each drop, and C_D from an ac point on the drive net between stage and sink.

I_M2 is read at the actual VLO between its sweeps at 3.3 and 3.5 V, because M2 carries about 5 % more at the same source-gate voltage when VLO is 0.2 V higher. I_load(t, VLO) is the fixture's current after the rising edge of IN, linear in VLO between the three levels at which it was held, since its charge falls by 50 to 90 pC per volt of VLO. I_OTA is the swept output current of the OTA with OUT held. tau_1, tau_2 and C_out are the values that fit the complex response of OUT from 1 to 30 MHz best, with C_out solved by least squares at each pair of lags, and C_ff and C_FB are solved the same way from the divider's response at FB. G2 is free in the plateau of the edge, as in the circuit. Overshoot and undershoot are the largest rise and fall of VLO against its level before the edge.

**Sink alone.** The sink term of the load edge is also run alone on the drive pulse of the core deck (30 uA, 240 uA for 2 ns, 135 uA for 20 ns) with VLO held. The model bench prints its peak, its charge above standing during the pulse and its tail, the charge after the pulse, beside the same figures from the sink's own transient.

**Noise.** The same equations, linearised at the standing point, give VLO per volt at the OTA input, H(f). The divider's noise at FB adds at the same point, so

    v_VLO^2 = integral from 10 kHz to 10 MHz of |H(f)|^2 (e_OTA(f)^2 + e_div(f)^2) df

**Yield.** Each mismatch sample gives the standard deviation of the offset over 12 OTAs and of the ratio over 24 dividers. With both taken as independent,

    sigma_VLO^2 = (sigma_Vos / ratio)^2 + (VLO sigma_ratio / ratio)^2

and the yield is the share of a normal distribution about the mean VLO that lies within 3.22 to 3.38 V, at the worse of 0 and 4 mA.

## Inputs per corner

From the model benches of the agreement runs below. The corners load no mismatch, so the four OTA instances of a deck are identical and the offset is the systematic one.

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain | 170.5 | 172.9 | 126.6 |
| OTA offset at 21 uA in M3 (mV) | 0.30 | 1.01 | -0.98 |
| OTA Gm (uS) | 63.7 | 56.9 | 67.6 |
| OTA GBW with Cc removed (MHz) | 73.2 | 65.4 | 80.0 |
| OTA output current at 150 mV (uA) | 7.90 | 6.82 | 9.40 |
| OTA lags tau_1, tau_2 (ns) | 1.8, 1.8 | 2.2, 2.1 | 1.8, 1.3 |
| C_out with 30 fF of wire (fF) | 103.0 | 101.5 | 103.2 |
| divider ratio | 0.36364 | 0.36364 | 0.36364 |
| C_ff, C_FB with 20 fF of wire (fF) | 90.2, 45.6 | 99.8, 49.5 | 80.3, 41.1 |
| mirror ratio below the PNP turn-on | 8.21 | 8.18 | 8.30 |
| drive at which the PNPs turn on (uA) | 80 | 90 | 70 |
| R4 (Ohm) | 1111 | 1227 | 1006 |
| C_B at standing (pF) | 0.555 | 0.566 | 0.554 |
| C_D at standing, with 100 fF of wire (pF) | 0.444 | 0.473 | 0.448 |
| standing current at 3.300 V (uA) | 285.3 | 221.7 | 357.4 |
| C_G2 (pF) | 25.79 | 28.85 | 22.89 |
| decap (pF) | 300.0 | 336.6 | 265.3 |
| load peak at 3.3 V (mA) | 8.52 | 4.78 | 11.46 |

## Model against the transistors

The figures below are from the model bench of `signoff run signoff/hoisink.toml` on 2026-12-23 at commit ae148db, with the sink of 16 PNPs and R4 of about 1.3 kOhm and the wake-up assist. The model of this page was built and first checked on the earlier sink of 20 PNPs and 1.1 kOhm (commit 030e9f9), where it read 1.2, 0.1 and 0.1 mV from the transistors' overshoot. The transistor figures come from the runs that the model bench makes itself: the burst (benches/burst.sp, measured by tools/burst_metrics.py), benches/static.sp and benches/noise.sp, on the extracted stage and sink and the schematic of the bias block, OTA, divider, decap and assist. The sink figures of the transistors are the transient of the extracted sink alone in the core deck. The noise of the transistors is the .noise estimate of benches/noise.sp.

| Figure | tt, model | tt, transistors | ss_cold, model | ss_cold, transistors | ff_hot, model | ff_hot, transistors |
|---|---|---|---|---|---|---|
| overshoot (mV) | 126.5 | 127.7 | 106.1 | 106.0 | 148.3 | 147.5 |
| undershoot (mV) | 6.5 | 6.0 | 4.7 | 5.7 | 14.1 | 15.4 |
| static error at 0 mA (mV) | +0.80 | +0.66 | +2.56 | +2.74 | -2.39 | -2.73 |
| static error at 4 mA (mV) | +3.36 | +3.57 | +5.30 | +6.05 | +0.61 | +0.34 |
| VLO noise, 10 kHz to 10 MHz (uVrms) | 316.2 | 305.4 | 271.4 | 263.2 | 366.0 | 352.2 |
| sink peak on the drive pulse (mA) | 5.298 | 5.289 | 4.943 | 4.856 | 6.431 | 6.423 |
| sink charge in the pulse (pC) | 109.1 | 108.2 | 100.6 | 99.7 | 128.6 | 127.7 |
| sink tail after the pulse (pC) | 11.05 | 11.20 | 8.26 | 8.36 | 18.88 | 19.23 |
| overshoot_error_mv | 1.1 | | 0.2 | | 0.8 | |

The model holds the overshoot within 1.1 mV and the undershoot within 1.3 mV of the transistors at the three corners, against an aim of 10 mV and 5 mV and the 25 mV of the agreement row. It reads slightly low on the overshoot at tt and on the undershoot at ss_cold and ff_hot. The sink term alone matches the extracted sink within 1.8 % on the peak and charge of the pulse and within 1.8 % on its tail at the three corners. Of the static error at 4 mA, about 3 mV at VLO comes from the OTA's finite DC gain. The model's noise is 3 to 4 % above the .noise estimate.

An earlier form of the model had the sink as one static curve of drive behind one first-order lag, held the load at 3.3 V and biased the OTA from an ideal 10 uA. It read the overshoot 7.4 to 19.3 mV low and the undershoot up to 9 mV low at the same corners. Of the changes, the bias block moved the undershoot at ff_hot the most, because it raises the OTA's Gm there by about a quarter.

## Corner crossings

Each crossing was run on 2026-12-23 by `make crossings` in the tree of commit ae148db, on the same netlists as above (extracted stage and sink, schematic bias block, OTA, divider, decap and assist). The three corners of the agreement runs are repeated at the top for comparison.

| Corner | Process, VDD, VHI, temperature | Overshoot, model (mV) | Overshoot, transistors (mV) | Model minus transistors (mV) | Undershoot, model (mV) | Undershoot, transistors (mV) | Model minus transistors (mV) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.80 V, 5.00 V, 27 C | 126.5 | 127.7 | -1.1 | 6.5 | 6.0 | +0.6 |
| ss_cold | ss, 1.71 V, 4.75 V, -40 C | 106.1 | 106.0 | +0.2 | 4.7 | 5.7 | -1.0 |
| ff_hot | ff, 1.89 V, 5.25 V, 125 C | 148.3 | 147.5 | +0.8 | 14.1 | 15.4 | -1.3 |
| ss_cold_high | ss, 1.89 V, 5.25 V, -40 C | 121.0 | 122.0 | -1.0 | 7.9 | 9.5 | -1.7 |
| ff_hot_low | ff, 1.71 V, 4.75 V, 125 C | 128.5 | 129.0 | -0.5 | 4.7 | 5.4 | -0.6 |
| ss_hot | ss, 1.71 V, 4.75 V, 125 C | 113.0 | 113.7 | -0.6 | 3.7 | 1.5 | +2.3 |
| ff_cold | ff, 1.89 V, 5.25 V, -40 C | 145.6 | 147.8 | -2.2 | 14.9 | 15.3 | -0.4 |
| ss_rc_low | ss, 1.71 V, 4.75 V, -40 C, R and C low | 117.0 | 115.5 | +1.5 | 6.2 | 7.4 | -1.2 |
| ff_rc_high | ff, 1.89 V, 5.25 V, 125 C, R and C high | 135.3 | 134.1 | +1.2 | 17.0 | 17.4 | -0.4 |
| ss_hot_high | ss, 1.71 V, 5.25 V, 125 C | 124.2 | 124.4 | -0.2 | 13.3 | 16.6 | -3.3 |

Over the three corners and the seven crossings the model is within 2.2 mV of the transistors on the overshoot and within 3.3 mV on the undershoot. It reads low at 6 of the 10 on the overshoot (by at most 2.2 mV, at ff_cold) and at 8 of the 10 on the undershoot (by at most 3.3 mV, at ss_hot_high), and it reads the undershoot 2.3 mV high at ss_hot.

## Core alone

`signoff sim sweeps/extra.toml model_core --corner tt` on 2026-12-23 in the tree of commit efe7520 (the command of `make model-core`, extracted stage and sink of 16 PNPs and R4 of about 1.3 kOhm). This netlist holds no bias block, so the OTA deck runs on an ideal 10 uA, which does not matter here because OUT is held. The model runs with the OTA output held at the level that sets VLO to 3.300 V and the load edge read from the PWL source of benches/core_edge.sp.

| Case | Model (mV) | Extracted core (mV) | Distance (mV) |
|---|---|---|---|
| rise of VLO, G2 free | 145.0 | 143.1 | 1.9 |
| rise of VLO, G2 clamped | 124.8 | 119.7 | 5.1 |
| rise of G2, G2 free | 75.4 | 73.7 | 1.7 |

The extracted core rises 23 mV more with G2 free than with G2 clamped, so a model that held G2 would miss the free core by about that much. Both cases are rows of sweeps/extra.toml with a limit of 25 mV. In the whole regulator the OTA pulls G2 down through M3 during the plateau, so G2 rises only 27 mV at ff_hot and 41 mV at ff_cold in the burst, and holding G2 perfectly is worth 7 to 9 mV of overshoot there by the model (doc/attempts/overshoot_stretch_4.md).

## Static yield

From the yield bench of `signoff run --release signoff/hoisink.toml` at commit efe7520, schematic OTA and divider, with the OTAs biased from the bias block.

| Sample | Offset sigma (mV) | Ratio sigma (ppm) | VLO sigma (mV) | Mean VLO at 0 and 4 mA (V) | static_yield_pct |
|---|---|---|---|---|---|
| 1 | 3.34 | 387 | 9.8 | 3.3024, 3.3050 | 100.0 |
| 2 | 3.27 | 419 | 9.8 | 3.3002, 3.3027 | 100.0 |
| 3 | 3.82 | 335 | 10.9 | 3.3062, 3.3088 | 100.0 |

Twelve offsets give the sigma to about 20 %. Even the widest sample puts the window 6.5 sigma from its mean, so the yield reads 100 % to six decimals. The 30-sample rows of benches/static.sp hold VLO within 3.280 to 3.318 V, which agrees with a sigma near 8 mV.

## Limits of the model

* The model runs one rising edge from a DC point, while the burst has two rising edges between three falling ones. The undershoot of the burst grows a little from edge to edge at tt (2.4, 4.5 and 6.1 mV after the first, second and last edge), which one edge does not hold.
* The undershoot at the fast and hot corners is a lightly damped swing of the outer loop, and it moves by several millivolts for a few percent in the OTA's gain or C_out. Treat the model's undershoot there as a guide to within about 5 mV.
* C_B is the capacitance of the base at 1 MHz to VLO and ground together. The model puts all of it between the base and VLO, so the part to the substrate does not couple the base to a moving VLO.
* The OTA's output clamps are not modelled. In scratch probe runs of the burst at six corners OUT rose by at most about 0.3 V during an edge, where the high clamp, set near 1 mA of M3 current, does not act.
* C_G2 holds the MIM units and the extracted wiring, not the gate capacitance of M1 and M2.
* M3's curve is swept with G2 at 2.4 V at every corner.
* For the core alone the standing current is that of the divider block, which also carries the divider's own current and R3, about 4 uA less than the core bench's bare resistor.
