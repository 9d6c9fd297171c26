# overshoot_stretch, attempt 2: more hold capacitance and a smaller M1

The analysis is in attempt 1.

## What was changed

The G2 hold capacitance was raised from six to nine 40 x 40 um cap_mim_m3_1 units (29.3 pF, near the 30 pF that the plan allows), keeping a third of it on ENB_INT for the wake-up kick, and M1 was halved to W = 40 um with four fingers, so that M2 carries twice M1's current. Both slow the droop of G2 during a plateau.

## Measurement

Run on 2026-12-22 in a scratch copy of the project with only cells/hoisink_stage.spice changed, on the schematic of every block, with `signoff sim` of core_edge, burst and loop as in attempt 1.

| Figure | tt | ff_hot | Built design, tt and ff_hot |
|---|---|---|---|
| core_edge rise | 179.2 mV | 171.8 mV | 225.4, 216.5 mV |
| burst overshoot | 164.6 mV | 182.2 mV | 183.1, 201.3 mV |
| burst settled error | 23.3 mV | 21.8 mV | 8.5, 11.6 mV |
| burst recovery | 107.6 ns | 47.1 ns | 63.8, 50.2 ns |
| phase margin, standing and 8 mA | 69.0 and 51.3 degrees | | 67.6 and 51.9 degrees |

With only the capacitance raised, core_edge read 205.3 mV at tt, and with only M1 halved (and six units) it read 192.6 mV.

## Result

The overshoot falls 18 to 19 mV, but G2 now returns slowly after each edge. VLO is still 23 mV from its target when the next edge comes, and recovery at tt misses its 100 ns row. The change was not kept.
