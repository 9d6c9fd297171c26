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
| VHI | 5 V rail, feeds the sleep preset |

Two clamps bound the error that the OTA stores. Each compares a node with a scaled replica of M3 (nfet_g5v0d10v5, L=0.5) that carries M3's source degeneration scaled by the same ratio, so both follow M3 over corners.

* The high clamp acts on OUT. A 1/95 replica with 95 times M3's degeneration is mirrored against one NBIAS unit, and when it carries more than 10 uA (M3 near 1 mA) XMC sinks OUT through a two-unit sink. The level is high, about 1 V above standing at tt, because M3 needs about 1 mA for the full DC sink at ss_cold.
* The low clamp acts on Cc. A quarter-size replica senses Cc's voltage and is mirrored 32:1 against one NBIAS unit. Below about 2 uA of M3 current, XMU charges Cc. Cc therefore cannot wind down during a long low error, and it reaches its level within a few microseconds of power-up. XCGL (4 pF) is the dominant pole of the clamp loop, which rang without it.

In sleep the tail and both clamps are off, and a T-gate holds OUT at a replica of M3's standing gate voltage. The replica is one nfet_g5v0d10v5 W=3.6 L=0.5 over about 8.8 kOhm, fed from VHI through about 4.3 MOhm of res_high_po (about 1 uA). M3's standing current follows the standing source, (VHI - VLO)/5.7 kOhm, so a feed from VHI through the same resistor type makes the preset follow VHI and the resistor corner as M3 does. The earlier feed of three pfet_01v8 from VDD left the preset 30 mV below M3's standing gate voltage at ss_hot_high and 32 mV above it at ff_rc_high. The replica runs at about half M3's current density, which offsets M3's higher drain voltage. In scratch runs of the regulator's wake-up bench at the locked corners and the crossings (schematic, no mismatch, 2026-12-23) the preset now lies from 10 mV below to 16 mV above M3's standing gate voltage at the corners and crossings that rest VLO high, and up to 33 mV above it where VLO rests below its target. On wake, hx starts at VDD and hl starts low, so neither clamp fires while NBIAS comes up.

The preset matters because Cc takes microseconds to move. The OTA's mid-band gain from VLO to OUT is about 1.7, so a preset error of e leaves VLO about e/1.7 off its final level once the fast part of the wake-up is over, and Cc removes that with a time constant near 1.5 us. With ten mismatch samples at tt (schematic) the preset error has a sigma near 7 mV, most of it from the replica. A replica at M3's own current density would need no offset, but at half the area it would raise that sigma by about 40 %.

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
| XRD1, XRDR | nfet_g5v0d10v5, res_high_po | 3.6/0.5, 0.69/19 | about 1 uA | preset replica |
| XRR0 to XRR9 | res_high_po | 0.35/425 each | about 1 uA from VHI | preset feed, about 4.3 MOhm |

## Measured figures

The testbench benches/blocks/ota_block.sp models the bias block as 10 uA into a W=4 L=1 diode and loads OUT with M3 and its 420 Ohm degeneration. A slow servo on INP sets the input difference at which M3 carries 21 uA, its standing current at tt. GBW is the unity-gain frequency with Cc removed. It is a signoff deck, so signoff supplies the models, the temperature, the cell and the corner's VDD and VHI. Run it at tt with `signoff sim sweeps/extra.toml ota_block --corner tt`, and at a crossing of the ranges with `signoff sim sweeps/crossings.toml ota_block --corner ss_hot` (doc/crossings.md lists the crossings and their results). The figures below are from `signoff sim sweeps/extra.toml ota_block --corner tt` on 2026-12-23 with the sizes above, on the schematic. sleep_ua is the current from VDD alone, because the preset feed draws its 1 uA from VHI.

| Figure | tt |
|---|---|
| idd_ua | 42.9 |
| gain_db | 44.6 |
| mid_gain (V/V) | 4.69 |
| zero_khz | 105 |
| gbw_mhz (Cc removed) | 72.7 |
| out_standing_v | 0.768 |
| clamp_v (INP 100 mV high) | 1.76 |
| low_v (INN 100 mV high) | 0.17 |
| recover_ns (back to standing) | 11.3 |
| sleep_ua (VDD) | 0.001 |
| preset_v, error against standing | 0.771 V, 3.1 mV |
