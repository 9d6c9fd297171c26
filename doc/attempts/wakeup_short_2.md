# wakeup_short, attempt 2: a fast sleep hold

## Change

XHS was widened from 0.42 / 4 um to 4 / 0.5 um, so that G2 reaches VLO within about 150 ns of EN falling and sleeps at the same level after any sleep longer than that. It was run with the floor at a third (as built), two thirds and once the standing current (attempt 1).

## Measurement

Hand runs on 2026-12-24, as in attempt 1, with hoisink_assist from the variant's schematic and every other block extracted. The wake-up rows from a long sleep (benches/wakeup.sp and the crossings) were run the same way.

| Case | floor a third | two thirds | once |
|---|---|---|---|
| ss_cold, 0.5, 1 and 3 us | 37.7 to 38.1 ns | 37.9 to 38.3 ns | 37.9 to 38.3 ns |
| ss_hot_high, 0.5, 1 and 3 us | 224.0 to 230.0 ns | 193.7 to 219.1 ns | 189.5 to 219.3 ns |
| wakeup, tt / ss_cold / ff_hot | 79.7 / 0 / 75.6 ns | 80.9 / 0 / 104.5 ns | 80.8 / 0 / 106.2 ns |
| wakeup, ss_hot_high / ff_cold | 196.3 / 106.0 ns | 203.1 / 42.8 ns | 202.9 / 42.7 ns |

## Why it was not kept

With G2 at VLO soon after EN falls, M2 stops at once while DRIVE keeps the gates of M4 and M5 charged, and the mirror keeps sinking. At ss_cold VLO fell 23 mV below its awake level within 0.5 us of EN falling and woke outside the band. At ss_hot_high VLO woke 12.7, 15.1 and 25.7 mV high after 0.5, 1 and 3 us, and the loop, with M3 held off by the OTA's start-up dip (attempt 3), took it into the band only after about 200 ns.
