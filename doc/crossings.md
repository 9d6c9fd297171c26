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

`make crossings` ran on 2026-12-23 on the cells and layout that carry the G2 standing feed, the 630 Ohm RS3 and the preset fed from VHI, and took 4.6 minutes of wall time on four cores. The bias block, OTA, divider and decap are simulated from the schematic netlists of cells/ with the top level's estimated wire loads, and the stage and sink from their C-only extraction. The verdict was SIGNOFF PASS, with every gating row met at every crossing.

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
| ota_supply | uA | 49.12 | 48.41 | 48.81 | 48.35 | 46.29 | 50.46 | 48.81 |
| ota_gain | dB | 45.06 | 43.4 | 43.67 | 45.08 | 44.13 | 43.9 | 43.67 |
| ota_gbw | MHz | 89.09 | 63.82 | 62.65 | 90.15 | 85.49 | 65.42 | 62.65 |
| ota_offset (printed) | mV | 1.208 | -0.008878 | 0.5769 | 0.7347 | 1.27 | 0.05945 | 0.5769 |
| ota_preset (printed) | mV | 10.55 | 6.606 | -15.37 | 19.65 | -33.5 | -12.54 | -1.607 |
| core_edge | mV | 147.4 | 171.1 | 168.4 | 179.3 | 196 | 141.1 | 142.2 |
| static_zero_load | V | 3.303 | 3.298 | 3.299 | 3.302 | 3.304 | 3.297 | 3.299 |
| static_4ma | V | 3.307 | 3.302 | 3.304 | 3.305 | 3.307 | 3.303 | 3.304 |
| phase_margin_standing | deg | 61.74 | 60.19 | 61.09 | 57.66 | 56.79 | 63.52 | 64.66 |
| phase_margin_8ma | deg | 68.97 | 62.08 | 50.95 | 64.44 | 66.3 | 66.58 | 51.11 |
| wakeup | ns | 149.9 | 15.02 | 13.01 | 88.17 | 34.84 | 171.7 | 188.5 |
| function (settled error) | mV | 3.315 | 11.28 | 7.911 | 1 | 3.873 | 13.83 | 8.671 |
| overshoot | mV | 133.6 | 139.5 | 124.1 | 158.3 | 124.4 | 144.7 | 137 |
| undershoot | mV | 7.088 | 9.682 | 7.305 | 14.79 | 10.72 | 15.46 | 12.31 |
| recovery | ns | 50.2 | 55.19 | 72.35 | 36.67 | 58 | 38.35 | 36.31 |
| overshoot_stretch (150 mV) | mV | 133.6 | 139.5 | 124.1 | 158.3 | 124.4 | 144.7 | 137 |
| power (printed) | mW | 1.776 | 1.498 | 1.136 | 2.336 | 1.608 | 1.642 | 1.637 |

Negative ramp times mean that the bias and READY were up before VDD reached 1.6 V. The bias block, the OTA and the divider work at every crossing. Wake-up takes 188.5 ns at ss_hot_high against 200 ns, which is the least margin of any row. The OTA's GBW (62.6 MHz at ss_hot against 60 MHz) and the 8 mA phase margin at ss_hot (51.0 degrees against 45) come next. The 150 mV overshoot stretch is missed at ff_cold only (158.3 mV). ota_preset is measured against the bench's own M3 current of 46 uA, not against each crossing's standing current, so it does not show the preset error that the wake-up sees (doc/ota.md gives that one).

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

## Wake-up at ss_hot_high

At ss, 125 C, VDD 1.71 V and VHI 5.25 V with high passives the sleep path rests VLO at 3.62 V, the highest rest of any crossing, while the loop has its least gain at the standing point. The stage and sink of commit 88a5af2 woke in 262.9 ns there against 200 ns (218 ns before the resize above). Three changes mend it, and doc/failures.md gives the reasons:

| Change | Before | Now | Effect at ss_hot_high |
|---|---|---|---|
| OTA sleep preset feed | about 0.45 uA from VDD through three pfet_01v8 | about 1 uA from VHI through 4.3 MOhm of res_high_po, replica W=1.5 | preset 25 mV above M3's standing gate voltage instead of 30 mV below it |
| G2 standing feed in the divider | none | about 30 kOhm from VLO into G2, switched with the standing source | M3's standing current and gm doubled, loop crossover at standing up by about a third |
| RS3 | about 420 Ohm (2.85/2.9) | about 630 Ohm (2.85/4.35) | keeps the undershoot at ff_rc_high at 15 mV, where the feed alone took it to 23 mV |

Wake-up now takes 188.5 ns at ss_hot_high and 171.7 ns at ff_rc_high on the extracted core. The cost is 6 to 9 mV of core_edge at every crossing (196.0 mV at ss_rc_low against 250 mV) and 6 to 11 degrees of standing margin (56.8 degrees at least). The recovery at ss_hot improved from 88.7 to 72.4 ns.

## What was not run

The crossings load no mismatch, so the offset budget and the static rows under mismatch are judged only at the locked corners. The power-up, sleep, sink-only and noise benches are not part of `make crossings`.
