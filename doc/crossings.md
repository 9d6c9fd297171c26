# Corner crossings

The locked corners pair slow devices with cold, low supplies and high passives (ss_cold) and fast devices with hot, high supplies and low passives (ff_hot). The ranges of the specification (VHI 4.75 to 5.25 V, VDD 1.71 to 1.89 V, -40 to 125 C) also allow the other pairings. sweeps/crossings.toml runs each block bench, the core bench of the drawn stage and sink, the static, loop and wake-up benches and the burst once at seven of them. The stage and sink are simulated from their C-only extraction, as in signoff/hoisink.toml. Its rows are the project's own and are not locked. CI never runs it, because it lies outside signoff/.

| Crossing | Process | Temperature | VDD | VHI | Resistors and capacitors | Why these supplies |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.89 V | 5.25 V | high | slow and cold at high supply |
| ff_hot_low | ff | 125 C | 1.71 V | 4.75 V | low | fast and hot at low supply |
| ss_hot | ss | 125 C | 1.71 V | 4.75 V | high | least headroom for the OTA and the bias, least standing current |
| ff_cold | ff | -40 C | 1.89 V | 5.25 V | low | most standing current, least decap, fastest edge |
| ss_rc_low | ss | -40 C | 1.71 V | 4.75 V | low | slow devices against the least decap |
| ff_rc_high | ff | 125 C | 1.89 V | 5.25 V | high | fast, leaky devices against the least standing current at high supply |
| ss_hot_high | ss | 125 C | 1.71 V | 5.25 V | high | the highest sleep rest against the least loop gain, the longest wake-up |

## Running it

You run every bench at every crossing with

    make crossings

which draws the layout, calls `signoff run sweeps/crossings.toml -j 4` and copies the table and the figures to build/crossings/table.md and build/crossings/values.csv. A missed row does not stop the target, since the table is the result, but an error of signoff itself does. To run one bench at one crossing, use for example `signoff sim sweeps/crossings.toml burst --corner ss_hot`.

| Bench | Deck | Rows |
|---|---|---|
| bias_block | benches/blocks/bias_block.sp | start within 50 ns of EN and of a supply ramp, READY within 50 ns and at VDD, 40 uA from VDD, core off with EN low |
| ota_block | benches/blocks/ota_block.sp | 300 uA from VDD, DC gain at least 40 dB, GBW at least 60 MHz into M3's gate |
| core_edge | benches/core_edge.sp | rise of VLO on one load edge at most 250 mV, drawn stage and sink with GATE held |
| static | benches/static.sp | VLO within 3.22 to 3.38 V at zero load and at 4 mA |
| loop | benches/loop.sp | phase margin at least 45 degrees at standing and at 8 mA |
| wakeup | benches/wakeup.sp | VLO within 20 mV of its final level at most 200 ns after EN |
| burst | benches/burst.sp | settled error 80 mV, overshoot 250 mV, undershoot 80 mV, recovery 100 ns |

The block rows are the budgets of the architecture's block table. The regulator rows carry the specification's limits. The OTA's systematic offset, its sleep preset error, the bias block's sleep leakage, the power over the burst and the 150 mV overshoot stretch are printed without gating. The OTA's offset budget is a 3 sigma mismatch figure, and the crossings load no mismatch.

## Results

`make crossings` ran on 2026-12-23 on the cells and layout with the OTA preset fed from VHI and the wake-up bench taking its reference 7.8 us after EN, and took 4.7 minutes of wall time on four cores. The bias block, OTA, divider and decap are simulated from the schematic netlists of cells/ with the top level's estimated wire loads, and the stage and sink from their C-only extraction. The verdict was SIGNOFF FAIL, with 19 of 20 gating rows met at every crossing. Wake-up misses at ss_hot_high.

| Row | Unit | ss_cold_high | ff_hot_low | ss_hot | ff_cold | ss_rc_low | ff_rc_high | ss_hot_high |
|---|---|---|---|---|---|---|---|---|
| bias_start | ns | 5.283 | 7.89 | 9.373 | 4.414 | 7.818 | 5.75 | 9.373 |
| bias_ready | ns | 13.3 | 10.88 | 15.87 | 8.065 | 13.85 | 10.37 | 15.87 |
| bias_start_ramp | ns | -69.92 | -183.3 | -168.2 | -76.4 | -94.46 | -152.2 | -168.2 |
| bias_ready_ramp | ns | -119.9 | -293.5 | -246.9 | -143.6 | -149.1 | -251.5 | -246.9 |
| bias_ready_level | V | 1.89 | 1.71 | 1.71 | 1.89 | 1.71 | 1.89 | 1.71 |
| bias_supply | uA | 18.86 | 32.47 | 22.72 | 25.98 | 23.84 | 24.76 | 22.72 |
| bias_off | nA | 1.9e-14 | 1.7e-07 | 1.1e-07 | 4.9e-14 | 1.7e-14 | 1.5e-07 | 1.1e-07 |
| bias_sleep_supply (printed) | uA | 3.6e-05 | 0.7118 | 0.02263 | 0.00026 | 2.8e-05 | 0.9985 | 0.02263 |
| ota_supply | uA | 42.61 | 43.46 | 43.18 | 43 | 41.81 | 44.12 | 43.18 |
| ota_gain | dB | 45.13 | 42.96 | 43.54 | 45.09 | 44.25 | 43.37 | 43.54 |
| ota_gbw | MHz | 84.27 | 61.99 | 60.35 | 85.94 | 81.53 | 62.86 | 60.35 |
| ota_offset (printed) | mV | 0.8448 | -0.595 | -0.03639 | 0.4138 | 0.9086 | -0.5449 | -0.03639 |
| ota_preset (printed) | mV | 0.9534 | 9.191 | -13.69 | 13.4 | 2.744 | -5.38 | -4.085 |
| core_edge | mV | 140.7 | 162 | 159.8 | 172.8 | 186.9 | 135.5 | 135.8 |
| static_zero_load | V | 3.303 | 3.296 | 3.298 | 3.301 | 3.303 | 3.296 | 3.299 |
| static_4ma | V | 3.306 | 3.301 | 3.303 | 3.304 | 3.306 | 3.302 | 3.303 |
| phase_margin_standing | deg | 68.99 | 69.01 | 69.82 | 65.87 | 67.49 | 70.02 | 70.74 |
| phase_margin_8ma | deg | 62.56 | 61.86 | 50.84 | 58.28 | 61.45 | 66.52 | 51.01 |
| wakeup | ns | 160 | 16 | 21.11 | 89.4 | 16.14 | 184.4 | **214.4** |
| function (settled error) | mV | 3.616 | 8.412 | 3.314 | 1.748 | 3.334 | 13.41 | 6.587 |
| overshoot | mV | 129.4 | 136.2 | 121.4 | 154.5 | 122.9 | 140.4 | 131.9 |
| undershoot | mV | 7.699 | 6.467 | 0.723 | 14.44 | 8.129 | 13.12 | 9.988 |
| recovery | ns | 45.69 | 67.13 | 89.82 | 34.37 | 62.16 | 38.49 | 36.33 |
| overshoot_stretch (150 mV) | mV | 129.4 | 136.2 | 121.4 | 154.5 | 122.9 | 140.4 | 131.9 |
| power (printed) | mW | 1.761 | 1.49 | 1.128 | 2.323 | 1.596 | 1.634 | 1.628 |

Negative ramp times mean that the bias and READY were up before VDD reached 1.6 V. The bias block, the OTA and the divider work at every crossing. Wake-up takes 214.4 ns at ss_hot_high against 200 ns, and 184.4 ns at ff_rc_high. Of the other rows, the recovery at ss_hot (89.8 ns against 100 ns), the OTA's GBW at ss_hot (60.4 MHz against 60 MHz) and the 8 mA phase margin at ss_hot (50.8 degrees against 45) have the least margin. The 150 mV overshoot stretch is missed at ff_cold only (154.5 mV). ota_preset is measured against the block bench's own M3 current of 21 uA, not against each crossing's standing current.

## Misses found and mended

The first run of the crossings, with the stage and sink of commit 1d55f71, missed three rows: recovery at ss_hot (127.7 ns) and at ff_cold (100.6 ns), and core_edge at ss_rc_low (261.7 mV). doc/failures.md records each cause. They were mended by resizing the stage and sink, without a change of topology:

| Device | Before | Now | Effect |
|---|---|---|---|
| R4 | 2.85/4.2 um, about 620 Ohm | 2.85/8.5 um, about 1.1 kOhm | The PNPs fire at about 0.6 mA in M5 instead of 1.2 mA, so the sink has gain at the small excess currents that set the tail of the recovery at ss_hot, and the local path absorbs an edge with less rise of VLO. |
| M1 | 80 um, 8 fingers | 120 um, 12 fingers | In the scratch runs a wider M1 cut the undershoot at the fast corners, where VLO otherwise crept back for over 100 ns, and raised the 8 mA margin. M2 still carries more than M1 at standing, because its drain sits about 1.4 V lower. |
| M2 | 80 um, 8 fingers | 100 um, 10 fingers | A stronger local path for the same hold. |
| G2 hold | six 40 um units, 19.5 pF | six 46 um units, 26 pF | A better hold during the plateau. A third still returns to ENB_INT, so the wake-up kick is unchanged. |
| PNPs | 32 | 20 | Less base charge, which gives back the 8 mA margin of the inner loop at ss_hot that the larger R4 took. |

The sizes were chosen from about forty scratch variants of the cells, each run through the burst, loop and core_edge benches at six corners with `signoff sim` on the schematic. A larger R4 alone shortens the ss_hot recovery (R4 of 8 um: 77 ns) but lets the PNP base hold the sink on after the edge, so the undershoot at ff_hot and ff_rc_high passes 20 mV and VLO then creeps back over more than 100 ns. A wider M1 undoes that but lengthens core_edge. A larger hold or M2 shortens core_edge but takes the 8 mA margin at ss_hot below 45 degrees, and fewer PNPs give it back. A faster OTA output branch and a larger feed-forward capacitor were also tried and made the undershoot at the fast corners worse. The table of the final run above is on the extracted core.

## Open miss: wake-up at ss_hot_high

At ss, 125 C, VDD 1.71 V and VHI 5.25 V with high passives the sleep path rests VLO at 3.62 V, the highest rest of any crossing, while the loop has its least gain at the standing point. The sink pulls VLO to about 3.42 V within 100 ns of EN, and the last 100 mV settle with a time constant near 90 ns. The OTA's sleep preset now follows VHI and the resistor corner, which took the wake-up there from 273 to 214 ns and at ff_rc_high from 545 to 184 ns (doc/attempts/wakeup_ss_hot_high_3.md). The row still misses by about 15 ns, and with ten mismatch samples 9 of 10 miss on the schematic.

Until the wake-up bench ran to 8 us, it took VLO 2.1 us after EN as the final level. Cc settles with a time constant near 1.5 us, so that reference hid the error that a preset leaves. A G2 standing feed with a preset set high when hot read 188.5 ns there, but took 476 ns against the settled level and broke ff_hot, and was withdrawn (doc/attempts/wakeup_ss_hot_high_2.md, doc/failures.md). A larger OTA Rz and more of the hold on ENB_INT each cost another row (doc/attempts/wakeup_ss_hot_high_1.md). The row stays listed in signoff/pending.

## What was not run

The crossings load no mismatch, so the offset budget and the static rows under mismatch are judged only at the locked corners. The wake-up was run with ten mismatch samples at tt, ss_cold, ff_hot, ff_rc_high and ss_hot_high in scratch runs on the schematic only (doc/attempts/wakeup_ss_hot_high_3.md), and no row holds it. The power-up, sleep, sink-only and noise benches are not part of `make crossings`.
