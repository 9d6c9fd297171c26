# hoisink_ota error amplifier

## Design

hoisink_ota is a symmetrical current-mirror OTA in 1.8 V devices. An NMOS pair (INP, INN) on a tail of two NBIAS units (20 uA) drives two PMOS load diodes, and each diode is mirrored to the output with B = 1/2. The INP side sources into OUT directly and the INN side returns through an NMOS mirror, so a rise of INP raises OUT. Each output branch carries 5 uA, which keeps the output resistance and the DC gain high.

A series Rz (res_high_po, 75 kOhm) and Cc (cap_mim_m3_1, 20 pF) from OUT to VSS give the full DC gain for static accuracy and a flat mid-band gain of Gm x Rz, about 4.7, above the zero near 105 kHz. Rz alone sets the mid-band gain and with it the loop crossover.

| Port | Function |
|---|---|
| VDD, VSS | 1.8 V supply |
| INP, INN | inputs, 1.200 V common mode (INP is FB, INN is VREF) |
| OUT | drives the gate of M3 in hoisink_stage |
| NBIAS | gate of the bias block's W=4 L=1 diode (10 uA at tt), pulled to VSS in sleep |
| ENB_INT | high in sleep |

Two clamps bound the error that the OTA stores. Each compares a node with a scaled replica of M3 (nfet_g5v0d10v5, L=0.5) that carries M3's source degeneration scaled by the same ratio, so both follow M3 over corners.

* The high clamp acts on OUT. A 1/95 replica with 95 times M3's degeneration is mirrored against one NBIAS unit, and when it carries more than 10 uA (M3 near 1 mA) XMC sinks OUT through a two-unit sink. The level is high, about 1 V above standing at tt, because M3 needs about 1 mA for the full DC sink at ss_cold.
* The low clamp acts on Cc. A quarter-size replica senses Cc's voltage and is mirrored 32:1 against one NBIAS unit. Below about 2 uA of M3 current, XMU charges Cc. Cc therefore cannot wind down during a long low error, and it reaches its level within a few microseconds of power-up. XCGL (4 pF) is the dominant pole of the clamp loop, which rang without it.

In sleep the tail and both clamps are off, and a T-gate holds OUT at a replica of M3's standing gate voltage. The replica is one nfet_g5v0d10v5 W=2 L=0.5 over about 20 kOhm, fed by about 0.45 uA from three pfet_01v8 W=0.42 L=8 in series, which conduct only in sleep. A single L=20 device is not used, because its ss model fails BSIM4 parameter checking. On wake, hx starts at VDD and hl starts low, so neither clamp fires while NBIAS comes up.

## Sizes

The input stage was sized from quick ngspice gm/ID sweeps at tt before the tables of `make tables` existed. The pfet_01v8 needs about 1.1 V of VSG at 0.5 uA/um, and this sets the headroom of the NMOS pair at a 1.2 V common mode and 1.71 V.

| Device | Type | W/L (um) | Current at tt | Reason |
|---|---|---|---|---|
| XT1, XT2 | nfet_01v8 | 4/1 each | 10 uA each | NBIAS units |
| XIP, XIN | nfet_01v8 | 8/2, nf=2 | 10 uA | offset area, VGS high enough for 1.2 V common mode |
| XPA, XPB | pfet_01v8 | 48/1, nf=8 | 10 uA | VSG about 1.15 V at ss_cold |
| XPAO, XPBO | pfet_01v8 | 24/1, nf=4 | 5 uA | B = 1/2 from equal fingers |
| XNC, XNO | nfet_01v8 | 4/3 | 5 uA | output resistance |
| XRZ | res_high_po | 0.69/160 | | about 75 kOhm, mid-band gain 4.7 |
| XCC | cap_mim_m3_1 | 100/100 | | 20 pF, zero near 105 kHz |
| XMX, XMXR | nfet_g5v0d10v5, res_high_po | 0.42/0.5, 0.69/87 | 0 | high-clamp replica, 1/95 of M3 |
| XML | nfet_g5v0d10v5 | 10/0.5 | about 2 uA | low-clamp replica on Cc |
| XPL, XPG | pfet_01v8 | 0.75/1, 24/1 | | 32:1 threshold mirror |
| XMU | pfet_01v8 | 2/1 | 0 | low-clamp pull-up of Cc |
| XRD1, XRDR | nfet_g5v0d10v5, res_high_po | 2/0.5, 0.69/43 | 0.45 uA in sleep | preset replica |
| XPR1 to XPR3 | pfet_01v8 | 0.42/8 | 0.45 uA in sleep | preset feed |

## Measured figures

The testbench benches/blocks/ota_block.sp models the bias block as 10 uA into a W=4 L=1 diode and loads OUT with M3 and its 420 Ohm degeneration. A slow servo on INP sets the input difference at which M3 carries 16 uA, near its standing current (21 uA at tt since the stage was resized). GBW is the unity-gain frequency with Cc removed. It is a signoff deck, so signoff supplies the models, the temperature, the cell and the corner's VDD. Run it at tt with `signoff sim sweeps/extra.toml ota_block --corner tt`, and at a crossing of the ranges with `signoff sim sweeps/crossings.toml ota_block --corner ss_hot` (doc/crossings.md lists the crossings and their results). The figures below are from the earlier hand-run form of the bench at tt on 2026-12-22 with the sizes above, on the schematic. The ss_cold and ff_hot columns of the first cut were not repeated for these sizes, so the regulator's own benches carry the corners.

| Figure | tt |
|---|---|
| idd_ua | 42.2 |
| gain_db | 44.5 |
| mid_gain (V/V) | 4.73 |
| zero_khz | 105 |
| gbw_mhz (Cc removed) | 72.6 |
| out_standing_v | 0.752 |
| clamp_v (INP 100 mV high) | 1.76 |
| low_v (INN 100 mV high) | 0.16 |
| recover_ns (back to standing) | 9.0 |
| sleep_ua | 0.46 |
| preset_v, error against standing | 0.760 V, 7.9 mV |
| wake, OUT min and max in 200 ns (V) | 0.73, 1.06 |

The input offset was estimated on the first cut, which had the same input stage, from 12 seeds of the combined library's tt_mm section. Two seeds failed to converge, and the other ten gave a standard deviation of 2.3 mV, so the 3 sigma offset is about 6.8 mV. The regulator's static mismatch rows, with 30 samples at every corner, hold VLO within 3.284 to 3.325 V.
