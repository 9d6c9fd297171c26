# wakeup at ss_hot_high, attempt 1: a larger OTA Rz, and more of the hold on ENB_INT

## Why VLO settles late there

The crossing ss_hot_high of sweeps/crossings.toml is ss devices at 125 C with VDD at 1.71 V, VHI at 5.25 V and high passives. The sleep path rests VLO at 3.62 V, the highest rest of any corner, so VLO must fall 320 mV after EN. The sink pulls it to about 3.42 V within 100 ns of EN. The last 100 mV then settle at the loop's gain at its standing point, which is least at 125 C with slow devices, with a time constant near 95 ns. The stage and sink of commit 88a5af2 took 262.9 ns on the extracted core against the specification's 200 ns, with the bench's reference then taken 2.1 us after EN.

## What was changed

Two scratch copies of the cells, each run on the schematic of every block with `signoff sim` on a scratch configuration that holds the locked corners and the crossings:

- OTA Rz from l = 160 um (about 75 kOhm) to 180 and 200 um, which raises the loop gain at every load.
- Half of the G2 hold capacitance on ENB_INT instead of a third, which kicks G2 further down at wake-up.

## Measurement

Run on 2026-12-23 on the stage and sink of commit 88a5af2, with benches/wakeup.sp as it then was (reference 2.1 us after EN) and benches/burst.sp.

| Change | Wake-up at ss_hot_high | Cost |
|---|---|---|
| Rz l = 180 um | 233 ns | undershoot past 20 mV at the fast corners, recovery over 100 ns |
| Rz l = 200 um | 213 ns | undershoot past 20 mV at ff_rc_high and ff_hot, recovery over 100 ns |
| half the hold on ENB_INT | not recorded | wake-up at ss_cold 739 ns |

## Result

A larger Rz raises the loop gain at 8 mA too, and at the fast corners the OTA then pulls G2 further below its standing level during each edge, so VLO undershoots more and recovers late. The larger kick lands G2 below its standing level where VLO rests below target (ss_cold), the sink then pulls VLO down, and it comes back only as M1 recharges G2. Neither change was kept.
