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
| assist_block | benches/blocks/assist_block.sp | comparator trip 35 to 80 mV above 3.30 V on a slow sweep, printed window and pull-down |
| core_edge | benches/core_edge.sp | rise of VLO on one load edge at most 250 mV, drawn stage and sink with GATE held |
| static | benches/static.sp | VLO within 3.22 to 3.38 V at zero load and at 4 mA |
| loop | benches/loop.sp | phase margin at least 45 degrees at standing and at 8 mA |
| wakeup | benches/wakeup.sp | VLO within 20 mV of its final level at most 200 ns after EN, assist window closed within 150 ns, assist off at a load edge 200 ns after EN |
| burst | benches/burst.sp | settled error 80 mV, overshoot 250 mV, undershoot 80 mV, recovery 100 ns |
| enchatter | benches/enchatter.sp | assist on for under 1 ns through a burst, and after a 100 ns EN low between two bursts |
| sinkonly | benches/sinkonly.sp | current pushed out of VLO at most 500 uA across the static window |
| model | model/run.py | model within 25 mV of the transistors on the overshoot |

The block rows are the budgets of the architecture's block table. The regulator rows carry the specification's limits. The OTA's systematic offset, its sleep preset error, the bias block's sleep leakage, the power over the burst and the 150 mV overshoot stretch are printed without gating. The OTA's offset budget is a 3 sigma mismatch figure, and the crossings load no mismatch.

`make wakeup-mismatch` runs the wake-up with ten mismatch samples at ss_cold and ff_hot (signoff/hoisink.toml) and at ss_cold_high, ss_hot_high and ff_rc_high, the three slowest crossings, with fixed seeds.

## Results

`make crossings` ran on 2026-12-23 in the tree of commit ae148db, with the wake-up assist, the sink of 16 PNPs and R4 of about 1.3 kOhm, and took 14 minutes of wall time on four cores while other runs shared the machine. The bias block, OTA, divider, decap and assist are simulated from the schematic netlists of cells/ with the top level's estimated wire loads, and the stage and sink from their C-only extraction. The verdict was SIGNOFF PASS, with all 27 gating rows met at every crossing.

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
| core_edge | mV | 131.5 | 153 | 151.3 | 161.8 | 173.4 | 128.3 | 127.8 |
| static_zero_load | V | 3.303 | 3.296 | 3.298 | 3.301 | 3.303 | 3.297 | 3.299 |
| static_4ma | V | 3.306 | 3.3 | 3.303 | 3.304 | 3.306 | 3.302 | 3.303 |
| phase_margin_standing | deg | 68.96 | 69.09 | 69.89 | 65.75 | 67.49 | 70.07 | 70.8 |
| phase_margin_8ma | deg | 62.23 | 66.25 | 55.01 | 57.72 | 61.12 | 68.09 | 55.2 |
| wakeup | ns | 70.88 | 0 | 0 | 42.28 | 0 | 62.59 | 67.17 |
| function (settled error) | mV | 4.436 | 7.919 | 2.527 | 1.089 | 3.243 | 13.25 | 6.598 |
| overshoot | mV | 122 | 129 | 113.7 | 147.8 | 115.5 | 134.2 | 124.4 |
| undershoot | mV | 9.541 | 5.352 | 1.466 | 15.32 | 7.408 | 17.42 | 16.61 |
| recovery | ns | 39.36 | 56.57 | 69.43 | 30.46 | 59.24 | 37.76 | 35.19 |
| sink_only | uA | 299.1 | 228.2 | 178.4 | 393.7 | 290.3 | 245.6 | 251.8 |
| model_agreement | mV | 0.9671 | 0.4998 | 0.6236 | 2.191 | 1.515 | 1.198 | 0.1539 |
| overshoot_stretch (150 mV) | mV | 122 | 129 | 113.7 | 147.8 | 115.5 | 134.2 | 124.4 |
| power (printed) | mW | 1.919 | 1.724 | 1.296 | 2.538 | 1.773 | 1.834 | 1.811 |
| assist_threshold | mV | 51.54 | 67.28 | 58.07 | 54.8 | 56.19 | 63.08 | 58.08 |
| assist_window | ns | 86.37 | 67.06 | 107.7 | 53.28 | 58.39 | 103.2 | 107.7 |
| assist_edge |  | 0.00015 | 0.0002 | 0.00013 | 0.00019 | 9.9e-05 | 0.00019 | 0.00019 |
| assist_burst | ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| assist_chatter | ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Negative ramp times mean that the bias and READY were up before VDD reached 1.6 V. The bias block, the OTA, the divider and the assist work at every crossing. The wake-up takes at most 70.9 ns (ss_cold_high), and 0 ns where VHI is 4.75 V and VLO rests within 20 mV of its settled level. Of the other rows, the OTA's GBW at ss_hot (60.4 MHz against 60 MHz), the 8 mA phase margin at ss_hot (55.0 degrees against 45), the undershoot at ff_rc_high and ss_hot_high (17.4 and 16.6 mV, near the 20 mV band beyond which the recovery lengthens) and sink_only at ff_cold (394 uA against 500 uA) have the least margin. The 150 mV overshoot stretch is met at every crossing (147.8 mV at ff_cold). ota_preset is measured against the block bench's own M3 current of 21 uA, not against each crossing's standing current. The model's distance from the transistors is at most 2.2 mV (ff_cold, doc/model.md).

With ten mismatch samples each (`make wakeup-mismatch`, same tree, extracted core), the wake-up took:

| Corner | Wake-up, ten samples | Over 200 ns |
|---|---|---|
| ss_cold | 0 to 135 ns | 0 |
| ff_hot | 39 to 118 ns | 0 |
| ss_cold_high | 58 to 148 ns | 0 |
| ss_hot_high | 60 to 186 ns | 0 |
| ff_rc_high | 54 to 179 ns | 0 |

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

The 150 mV overshoot stretch was then missed at ff_cold (154.5 mV) and ff_hot (154.2 mV). R4 was raised to about 1.3 kOhm and the PNP array cut to 16 devices (doc/attempts/overshoot_stretch_5.md), which meets it at every corner and crossing and also widened the thin margins of the 8 mA phase margin and the recovery at ss_hot. A shorter mirror (attempt 4) and a filter between M1 and G2 (attempt 6) also met 150 mV, but broke the wake-up or the 8 mA margin.

## Wake-up at ss_hot_high, mended by the assist

At ss, 125 C, VDD 1.71 V and VHI 5.25 V with high passives the sleep path rests VLO at 3.64 V, the highest rest of any crossing, while the loop has its least gain at the standing point. Before the assist, the last 100 mV settled with a time constant near 90 ns and the wake-up took 214.4 ns, with 9 of 10 mismatch samples over 200 ns (doc/attempts/wakeup_ss_hot_high_1.md to _3.md). A larger OTA Rz, more of the hold on ENB_INT, a G2 standing feed and a smaller Cc each cost another row or fell short. More standing current or OTA gain would have cost sink_only at ff_cold or the 8 mA margin at ss_hot (rows 24 and 25 of doc/design_review.rst).

The wake-up assist (doc/assist.md) pulls G2 down in a window after READY while VLO stands more than about 55 mV above 3.30 V, and the sink follows at full strength. The wake-up there now takes 67.2 ns, and 60 to 186 ns in ten mismatch samples (`make wakeup-mismatch`). The assist does not act at the crossings with VHI at 4.75 V, where VLO rests below its trip point, and its on-time through a burst and after a short EN low is zero at every crossing.

## What was not run

The crossings load no mismatch, so the offset budget and the static rows under mismatch are judged only at the locked corners. The wake-up is run with ten mismatch samples at five corners by `make wakeup-mismatch`, and no row of the crossings holds those samples. The power-up, sleep and noise benches are not part of `make crossings`. VHI between the crossings' 4.75 and 5.25 V was run only for the wake-up, at ss_hot and ss_rc_low with VHI at 4.85, 4.9 and 4.95 V (`signoff sim sweeps/crossings.toml wakeup --corner ss_hot,ss_rc_low --at vhi=4.85,4.9,4.95`, extracted core): 79.8, 72.7 and 157.3 ns at ss_hot and 98.5, 59.8 and 56.2 ns at ss_rc_low, all without mismatch. The longest, at ss_hot and 4.95 V, is the case where VLO comes to rest about 20 mV below its settled level after the assist stops, at the edge of the band, and the loop lifts it the last millivolts at its standing bandwidth.
