# overshoot_stretch, attempt 5: a larger R4 and 16 PNPs

The analysis is in attempt 4. Attempt 4 met 150 mV but shifted the standing split of the stage, so the sleep preset of OUT no longer matched and the wake-up failed. This attempt keeps every device that sets the standing point (M1, M2, M3 and the 1:8 mirror) and acts only on the PNP side of the sink, which carries no current at standing.

## What was changed

R4 was lengthened from 8.5 to 10 um (about 1.3 kOhm), so the PNPs turn on at a smaller M5 current. The model's turn-on drive fell from 80 to 70 uA at tt (about 0.57 mA in M5 instead of 0.66 mA), from 90 to 80 uA at ss_cold and from 70 to 60 uA at ff_hot. The PNP array was cut from 20 to 16 devices (4 x 4). R4 alone left the base charged after each edge, and the undershoot at ff_hot rose to 18.3 mV on the schematic, against 11.1 mV before this attempt on the extracted core. Fewer bases empty sooner, which gave 3 mV of it back. In layout/hoisink_core.py R4_L and PNP_COLUMNS were changed, and the low head of R4 is merged on met3 with the base row below it, as in attempt 4. Only cells/hoisink_sink.spice changed among the cells.

Runs on the schematic that led here (`signoff sim ... burst --schematic`, scratch copies):

| Change | ff_hot | ff_cold | ff_rc_high | Undershoot at ff_hot and ff_rc_high |
|---|---|---|---|---|
| R4 at l = 10 um | 145.2 mV | 145.6 mV | 132.1 mV | 18.3, 19.0 mV |
| R4 at l = 11 um | 141.7 mV | 141.3 mV | | 26.8 mV (recovery 77 ns) at ff_hot |
| R4 at l = 10 um, 16 PNPs | 146.0 mV | | 132.7 mV | 15.1, 17.3 mV |
| R4 at l = 10 um, 16 PNPs, hold units of 49 instead of 46 um | 145.0 mV | | 132.0 mV | 13.5, 15.0 mV |

With the larger hold the wake-up at ss_hot_high took 219.3 ns on the schematic, against 212.8 ns for the cells before this attempt and 208.2 ns for the longer R4 alone, so the hold was left as it is.

## Measurement

Run on 2026-12-23 in a scratch copy of the project with cells/hoisink_sink.spice and layout/hoisink_core.py changed, on the C-only extraction of the drawn stage and sink and the schematic of the other blocks:

    make layout
    signoff run signoff/hoisink_core.toml -j 2
    signoff sim signoff/hoisink.toml burst loop static sinkonly wakeup sleep powerup --corner tt,ss_cold,ff_hot -j 2
    signoff sim sweeps/crossings.toml burst loop static sinkonly wakeup core_edge --corner ff_cold,ss_hot,ss_hot_high,ss_rc_low,ff_rc_high,ss_cold_high,ff_hot_low -j 2
    signoff sim signoff/hoisink.toml model --corner tt,ss_cold,ff_hot -j 2
    signoff run signoff/hoisink.toml -j 2

`signoff run signoff/hoisink_core.toml` passed DRC (Magic and KLayout), LVS and core_edge, and `python3 -m pytest -q tests` passed. The sink now measures 50.2 x 51.1 um.

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot | ss_hot_high | ss_rc_low | ff_rc_high | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| burst overshoot (mV) | 127.7 | 105.4 | 147.8 | 147.9 | 112.8 | 124.7 | 114.8 | 134.5 | 122.2 | 128.1 |
| the design before this attempt (mV) | 135.3 | 113.4 | 154.2 | 154.5 | 121.4 | 131.9 | 122.9 | 140.4 | 129.4 | 136.2 |
| burst undershoot (mV) | 5.9 | 5.7 | 15.4 | 15.2 | 1.7 | 16.6 | 7.3 | 17.3 | 9.4 | 5.4 |
| burst recovery (ns) | 41.2 | 74.6 | 24.7 | 30.3 | 66.8 | 35.2 | 58.7 | 37.8 | 39.3 | 54.8 |
| burst settled error (mV) | 4.3 | 4.7 | 6.8 | 1.4 | 2.4 | 7.9 | 3.3 | 14.3 | 3.7 | 7.8 |
| phase margin, standing (degrees) | 68.7 | 69.0 | 69.0 | 65.9 | 69.8 | 70.7 | 67.5 | 70.0 | 69.0 | 69.0 |
| phase margin, 8 mA (degrees) | 63.7 | 64.7 | 65.8 | 58.7 | 54.8 | 55.0 | 61.7 | 68.5 | 62.9 | 66.0 |
| sink_only (uA) | 274.9 | 218.5 | 325.7 | 392.1 | 179.8 | 250.9 | 292.1 | 244.6 | 297.9 | 229.8 |
| wake-up (ns) | 133.0 | 112.1 | 116.0 | 90.5 | 20.9 | 210.8 | 16.1 | 180.5 | 161.0 | 15.9 |
| wake-up before this attempt (ns) | 135 | 112 | 118 | 89.4 | 21.1 | 214.4 | 16.1 | 184.4 | 160 | 16 |
| core_edge rise (mV) | 143.1 | 146.8 | 129.0 | 161.8 | 151.3 | 127.8 | 173.4 | 128.3 | 131.5 | 153.0 |
| model overshoot_error_mv | 11.8 | 7.2 | 20.8 | | | | | | | |

The rows of the design before this attempt are from doc/model.md and doc/crossings.md (extracted core). Static VLO stayed within 3.296 to 3.306 V at every corner and crossing, and within 3.275 to 3.321 V over the 30 mismatch samples. Sleep current at tt was 9.28 uA and the power-up error at most 3.0 mV. `signoff run signoff/hoisink.toml -j 2` on the same copy ended SIGNOFF OPEN with only sleep_rest open, as before this attempt. Its figures at tt, ss_cold and ff_hot repeat those above, both planted faults were caught, the noise reads 264 to 352 uVrms and the static yield 100 %.

## Result

The overshoot meets 150 mV at every corner and crossing, with 147.9 mV at ff_cold and 147.8 mV at ff_hot, and every other row that was met before stays met. The thin margins of the design before this attempt all grow: the 8 mA margin at ss_hot from 50.8 to 54.8 degrees, the recovery at ss_hot from 89.8 to 66.8 ns and core_edge at ss_rc_low from 186.9 to 173.4 mV. sink_only at ff_cold is unchanged (392.1 uA). The wake-up is within 1.1 ns of the earlier figure or shorter at every corner (210.8 ns at ss_hot_high, which still misses 200 ns). Two margins shrink: the undershoot at ff_rc_high rises from 13.1 to 17.3 mV, closer to the 20 mV band beyond which the recovery lengthens sharply, and the model's distance from the transistors at ff_hot rises from 19.3 to 20.8 mV against 25 mV. The change is kept in the scratch copy.
