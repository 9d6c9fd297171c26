# wakeup_short, attempt 1: a higher M2 floor

## Change

The floor pull-down of the assist stops where the replica of M2 reports about a third of M2's standing current. In this attempt XFS was widened from 2 to 4, 6 and 8 um, which raises the floor to about two thirds, once and one and a third times the standing current at tt, and XFP was narrowed from 64 to 32, 21 and 16 um, so that the pull-down with M2 off stayed near 443 uA.

## Measurement

Hand runs on 2026-12-24 of the deck that `signoff sim signoff/hoisink.toml wakeup_short` writes, with hoisink_assist from the variant's schematic and every other block from its extraction. The same runs with the assist from cells/hoisink_assist.spice read 168.6 ns (ss_cold, 0.5 us), 153.7 ns (ss_hot_high, 1 us) and 211.4 ns (ss_hot_high, 3 us).

| Floor | ss_cold, 0.5 us | ss_hot_high, 1 us | ss_hot_high, 3 us |
|---|---|---|---|
| two thirds (XFS 4 um) | 0 ns | 146.6 ns | 35.4 ns |
| once (XFS 6 um) | 0 ns | 168.0 ns | 34.4 ns |
| one and a third (XFS 8 um) | 0 ns | 231.3 ns | 33.8 ns |

## Why it was not kept

After 1 us of sleep at ss_hot_high G2 is still 0.23 V below VLO, and the kick lands it just short of its standing level. The floor pulls at full strength before its replica sense catches up, so G2 passed its standing level by about 80 mV and VLO fell to 28 mV below its awake level, whatever the floor's target. A higher floor mends the case where G2 has reached VLO and VLO sits in the gap below the comparator's trip, but not the case where G2 is part of the way.
