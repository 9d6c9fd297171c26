# hoisink_ota error amplifier

## Design

hoisink_ota is a symmetrical current-mirror OTA in 1.8 V devices. An NMOS pair (INP, INN) on a tail of two NBIAS units (20 uA) drives two PMOS load diodes. Each diode is mirrored to the output with B = 1/2. The INP side sources into OUT directly and the INN side returns through an NMOS mirror, so a rise of INP raises OUT. Each output branch carries 5 uA, which keeps Gm near 65 uS and the output resistance high.

A series Rz (res_high_po) and Cc (cap_mim_m3_1) from OUT to VSS give the full DC gain for static accuracy and a flat mid-band gain of Gm x Rz above about 330 kHz. Rz alone sets the mid-band gain, so retune Rz when the loop is closed. The loop crossover is about the mid-band gain times 2 MHz.

| Port | Function |
|---|---|
| VDD, VSS | 1.8 V supply |
| INP, INN | inputs, 1.200 V common mode (INP is FB, INN is VREF) |
| OUT | drives the gate of M3 in hoisink_stage |
| NBIAS | gate of the bias block's W=4 L=1 diode (10 uA at tt), pulled to VSS in sleep |
| ENB_INT | high in sleep |

Two clamps keep the charge on Cc small. Each compares OUT with a scaled replica of M3 (nfet_g5v0d10v5, L=0.5), so both follow M3's gate voltage over corners, and each draws only a few uA when idle.

* The high clamp mirrors a 1/20 replica against one NBIAS unit. When the replica carries more than 10 uA (M3 near 200 uA), XMC sinks OUT through a two-unit sink.
* The low clamp mirrors a 1/4 replica 8:1 against one NBIAS unit. When M3 would carry less than about 5 uA, XMU sources into OUT. XCGL (1 pF) is its dominant pole, because without it the loop rings near 110 MHz.

In sleep the tail and both clamps are off, and a T-gate holds OUT at a replica of M3's standing gate voltage. The replica is two nfet_g5v0d10v5 W=0.42 L=0.5 in series, fed by about 0.45 uA from three pfet_01v8 W=0.42 L=8 in series, which conduct only in sleep. A single L=20 device is not used because its ss model fails BSIM4 parameter checking. On wake, hx starts at VDD and hl starts low, so neither clamp fires while NBIAS comes up.

## Sizes

Sizing is from quick ngspice gm/ID sweeps at tt (no gm/ID table was available in build/gmid/). The pfet_01v8 needs about 1.1 V of VSG at 0.5 uA/um, and this sets the headroom of the NMOS pair at a 1.2 V common mode and 1.71 V.

| Device | Type | W/L (um) | Current at tt | Reason |
|---|---|---|---|---|
| XT1, XT2 | nfet_01v8 | 4/1 each | 10 uA each | NBIAS units |
| XIP, XIN | nfet_01v8 | 8/2, nf=2 | 10 uA | offset area, VGS high enough for 1.2 V common mode |
| XPA, XPB | pfet_01v8 | 48/1, nf=8 | 10 uA | VSG about 1.15 V at ss_cold |
| XPAO, XPBO | pfet_01v8 | 24/1, nf=4 | 5 uA | B = 1/2 from equal fingers |
| XNC, XNO | nfet_01v8 | 4/3 | 5 uA | output resistance |
| XRZ | res_high_po | 0.69/40 | | about 19 kOhm, mid-band gain 1.26 |
| XCC | cap_mim_m3_1 | 110/110 | | 24.3 pF, zero near 330 kHz |
| XMX | nfet_g5v0d10v5 | 0.5/0.5 | 2 uA | 1/20 replica of M3 |
| XML | nfet_g5v0d10v5 | 2.5/0.5 | 10 uA | 1/4 replica of M3 |
| XMC, XEC1, XEC2 | nfet_01v8 | 2/0.5, 4/1 | 0 | high clamp and its 20 uA limit |
| XMU | pfet_01v8 | 0.42/1 | 0 | low clamp pull-up |
| XRD1, XRD2 | nfet_g5v0d10v5 | 0.42/0.5 | 0.45 uA in sleep | preset replica |
| XPR1 to XPR3 | pfet_01v8 | 0.42/8 | 0.45 uA in sleep | preset feed |

## Measured figures

The testbench benches/blocks/ota_block.sp models the bias block as 10 uA into a W=4 L=1 diode and loads OUT with M3 (drain at 2.3 V). A slow servo on INP sets the input difference at which M3 carries 40 uA, and out_standing_v is that level. GBW is the unity-gain frequency with Cc removed (its capacitance altered to 1 aF), so OUT sees Rz, M3's gate and the clamp devices. Run it from benches/blocks with `ngspice -b ota_block.sp`, after you set the .lib section and the vdd_supply and temp_c parameters for the corner. The combined library's ss and ff sections keep nominal resistors and capacitors, so the passive corners are not covered.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_ua | 46.3 | 44.2 | 48.5 |
| gain_db | 44.5 | 43.9 | 43.9 |
| mid_gain (V/V, 2 MHz) | 1.26 | 1.30 | 1.16 |
| zero_khz | 331 | 345 | 308 |
| gbw_mhz (Cc removed) | 118 | 134 | 103 |
| out_standing_v | 0.875 | 0.995 | 0.723 |
| clamp_v (INP 100 mV high) | 1.167 | 1.285 | 1.032 |
| clamp rise above standing (V) | 0.293 | 0.289 | 0.309 |
| low_v (INN 100 mV high, 4 us) | 0.762 | 0.910 | 0.573 |
| recover_ns (back to standing) | 3.2 | 3.1 | 4.7 |
| sleep_ua | 0.46 | 0.33 | 0.85 |
| preset_v | 0.869 | 0.980 | 0.728 |
| wake, OUT min and max in 200 ns (V) | 0.856, 0.972 | 0.966, 1.075 | 0.714, 0.841 |

The systematic offset is 0.9 mV at tt. Random offset was estimated from 12 seeds of the combined library's tt_mm section with the servo at the operating point (seeds 0 to 11, `setseed` and `reset` in a loop). Two seeds failed to converge. The other ten give a standard deviation of 2.3 mV, so the 3 sigma offset is about 6.8 mV. Ten samples leave this figure uncertain by roughly a quarter.

## Limits of this version

* The high clamp sits 0.29 to 0.31 V above standing, at the top of the 0.2 to 0.3 V window. A larger XMX lowers it.
* low_v is the short undershoot before the low clamp engages. The clamped level itself is 0.808 V at tt, 67 mV below standing, and it was not read out at the other corners.
* On wake OUT rises by about 0.1 V for about 30 ns, because the NMOS output mirror comes up after the INP-side PMOS output.
* Both clamp thresholds follow the NBIAS current. Only 10 uA was simulated, not the 5 to 20 uA range of the bias block.
* Supply current is about 46 uA, well inside the 300 uA budget.
