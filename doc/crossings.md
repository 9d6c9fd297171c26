# Corner crossings

The locked corners pair slow devices with cold, low supplies and high passives (ss_cold) and fast devices with hot, high supplies and low passives (ff_hot). The ranges of the specification (VHI 4.75 to 5.25 V, VDD 1.71 to 1.89 V, -40 to 125 C) also allow the other pairings. sweeps/crossings.toml runs each block bench, the core bench of the drawn stage and sink, the static, loop and wake-up benches and the burst once at seven of them. Every block is simulated from its C-only extraction, as in signoff/hoisink.toml, with estimated wire loads between the blocks. Its rows are the project's own and are not locked. CI never runs it, because it lies outside signoff/.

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

`make crossings` ran on 2026-12-24 with the circuit of commit 6ebc40f, every block simulated from its C-only extraction with the top level's estimated wire loads, and took about 50 minutes of wall time on four cores while `make wakeup-mismatch` shared the machine. The table is build/crossings/table.md of that run, with the figures of build/crossings/values.csv.

| Row | Unit | ss_cold_high | ff_hot_low | ss_hot | ff_cold | ss_rc_low | ff_rc_high | ss_hot_high |
|---|---|---|---|---|---|---|---|---|
| bias_start | ns | 6.982 | 9.723 | 11.76 | 5.759 | 10 | 7.274 | 11.76 |
| bias_ready | ns | 23.98 | 17.21 | 24.78 | 14.41 | 23.82 | 16.6 | 24.78 |
| bias_start_ramp | ns | -93.31 | -164.2 | -132.8 | -90.33 | -88.74 | -133.2 | -132.8 |
| bias_ready_ramp | ns | -58.26 | -226.8 | -172.4 | -89.6 | -88.02 | -189 | -172.4 |
| bias_ready_level | V | 1.89 | 1.71 | 1.71 | 1.89 | 1.71 | 1.89 | 1.71 |
| bias_supply | uA | 18.9 | 32.55 | 22.77 | 26.05 | 23.93 | 24.79 | 22.77 |
| bias_off | nA | 2.988e-05 | 0.06866 | 0.04385 | 3.06e-05 | 2.707e-05 | 0.06934 | 0.04385 |
| bias_sleep_supply (printed) | uA | 4.263e-05 | 0.7115 | 0.0224 | 0.0002638 | 3.377e-05 | 0.9982 | 0.0224 |
| ota_supply | uA | 42.61 | 43.46 | 43.18 | 42.99 | 41.81 | 44.11 | 43.18 |
| ota_gain | dB | 45.13 | 42.96 | 43.54 | 45.09 | 44.25 | 43.37 | 43.54 |
| ota_gbw | MHz | 66.87 | 46.2 | 46.99 | 66.65 | 62.61 | 49.06 | 46.99 |
| ota_offset (printed) | mV | 0.8443 | -0.5945 | -0.03685 | 0.4142 | 0.9081 | -0.5445 | -0.03685 |
| ota_preset (printed) | mV | 0.9845 | 9.174 | -13.72 | 13.4 | 20.43 | -5.39 | -4.108 |
| core_edge | mV | 131 | 152.5 | 150.8 | 160.6 | 172.3 | 127.8 | 127.2 |
| static_zero_load | V | 3.302 | 3.296 | 3.298 | 3.301 | 3.303 | 3.296 | 3.299 |
| static_4ma | V | 3.306 | 3.3 | 3.303 | 3.304 | 3.306 | 3.302 | 3.303 |
| phase_margin_standing | deg | 65.89 | 67.24 | 68.2 | 62.33 | 64.9 | 67.97 | 68.71 |
| phase_margin_8ma | deg | 56.56 | 60.4 | 57.31 | 51.57 | 54.73 | 62.28 | 57.5 |
| wakeup | ns | 75.9 | 0 | 0 | 161.1 | 0 | 97.58 | 104.3 |
| function (settled error) | mV | 3.381 | 9.046 | 2.068 | 2.812 | 4.758 | 12.61 | 5.843 |
| overshoot | mV | 125.2 | 133 | 118.3 | 156.6 | 120.3 | 136.6 | 126.9 |
| undershoot | mV | 7.127 | 6.777 | 0.527 | 18.17 | 10.18 | 7.651 | 6.302 |
| recovery | ns | 54.76 | 76.41 | 118.2 | 39.86 | 66.66 | 41.15 | 37.74 |
| sink_only | uA | 290.5 | 218.2 | 170.6 | 382.8 | 279 | 237.9 | 243.9 |
| model_agreement | mV | 0.4839 | 1.496 | 1.61 | 1.409 | 0.3989 | 0.2198 | 1.036 |
| overshoot_stretch (150 mV) | mV | 125.2 | 133 | 118.3 | 156.6 | 120.3 | 136.6 | 126.9 |
| power (printed) | mW | 2.087 | 1.971 | 1.472 | 2.77 | 1.966 | 2.04 | 1.995 |
| assist_threshold | mV | 49.24 | 61.83 | 54.45 | 52.31 | 52.72 | 59.75 | 54.46 |
| assist_window | ns | 104.1 | 76.99 | 122.4 | 62.78 | 76.54 | 113.7 | 122.5 |
| assist_edge |  | 0.00208 | 0.003915 | 0.004461 | 0.002191 | 0.002953 | 0.003191 | 0.004406 |
| assist_burst | ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| assist_chatter | ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Negative ramp times mean that the bias and READY were up before VDD reached 1.6 V. The bias block, the OTA, the divider and the assist work at every crossing. The wake-up takes at most 161.1 ns (ff_cold), and 0 ns at the three crossings with VHI at 4.75 V, where VLO rests within 20 mV of its settled level and the floor pull-down brings G2 down without VLO leaving its band. At ff_cold it took 41.8 ns before G2 was held at VLO in sleep. G2 now starts from VLO and is pulled down from EN, so VLO falls faster and lands below its settled level, where Cc's slow tail holds it, as in the mismatch samples below.

Two gating rows are missed, and signoff/pending lists both.

- recovery at ss_hot reads 118.2 ns against 100 ns. With the OTA alone taken from its schematic and every other block extracted, the same burst deck recovers in 82.2 ns (a run by hand with ngspice on the deck that `make crossings` wrote), so most of the loss is the drawn OTA's bandwidth. The schematic crossings read 69.4 ns there.
- ota_gbw, the OTA's budget row, reads 46.2 to 49.1 MHz at the hot crossings against 60 MHz, because the drawn OTA carries about 40 fF more on OUT (doc/layout.md).

The 150 mV overshoot stretch is missed at ff_cold (156.6 mV), which the schematic met with 147.8 mV. It is a stretch goal, and the 250 mV row is met everywhere. The 8 mA phase margin is lowest at ff_cold (51.6 degrees against 45).

With ten mismatch samples each (`make wakeup-mismatch`, same circuit, every block extracted), the wake-up took:

| Corner | Wake-up, ten samples | Over 200 ns |
|---|---|---|
| ss_cold | 0 to 146 ns | 0 |
| ff_hot | 49 to 289 ns | 2 |
| ss_cold_high | 68 to 84 ns | 0 |
| ss_hot_high | 80 to 172 ns | 0 |
| ff_rc_high | 78 to 676 ns | 1 |

Three of the fifty samples miss 200 ns, and signoff/pending lists them: samples 1 and 3 at ff_hot (205.6 and 289.3 ns) and sample 3 at ff_rc_high (675.5 ns). In each, VLO lands 15 to 21 mV below its settled level after the pull-down and creeps back into the band on Cc's slow tail. The earlier circuit, whose G2 slept where leakage and gmin put it, missed 200 ns in sample 3 at ss_cold (239 ns) and sample 3 at ff_rc_high (528 ns), and its ff_hot sample 3 came within 0.9 mV of the band's edge. A weaker floor pull-down did not help ff_hot (doc/failures.md).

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

The wake-up assist (doc/assist.md) pulls G2 down in a window after READY while VLO stands more than about 55 mV above 3.30 V, and the sink follows at full strength. The wake-up there now takes 104.3 ns, and 80 to 172 ns in ten mismatch samples (`make wakeup-mismatch`). The comparator does not act at the crossings with VHI at 4.75 V, where VLO rests below its trip point, and its on-time through a burst and after a short EN low is zero at every crossing.

## What was not run

The crossings load no mismatch, so the offset budget and the static rows under mismatch are judged only at the locked corners. The wake-up is run with ten mismatch samples at five corners by `make wakeup-mismatch`, and no row of the crossings holds those samples. The power-up, sleep and noise benches are not part of `make crossings`. VHI between the crossings' 4.75 and 5.25 V was run only for the wake-up, at ss_hot and ss_rc_low with VHI at 4.85, 4.9 and 4.95 V (`signoff sim sweeps/crossings.toml wakeup --corner ss_hot,ss_rc_low --at vhi=4.85,4.9,4.95`, every block extracted, commit 6ebc40f): 123.5, 88.3 and 89.9 ns at ss_hot and 81.9, 78.9 and 166.2 ns at ss_rc_low, all without mismatch.
