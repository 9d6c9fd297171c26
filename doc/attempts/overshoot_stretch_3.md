# overshoot_stretch, attempt 3: a smaller filter and a wider M2

The analysis is in attempt 1. Attempt 1 held G2 well but cost the 8 mA margin through its 3.8 kOhm filter. This attempt halves the filter, to move its pole at 8 mA up, and widens M2 so that the local path sinks more for the same rise of VLO.

## What was changed

The filter of attempt 1 was built with l = 4 um (about 1.9 kOhm), and M2 was widened from 80 to 120 um (twelve fingers) with M1 kept at 80 um. A wider M2 alone gave 190.5 mV in core_edge at tt, and a larger R4 (l = 6 um) alone 192.2 mV, so the wider M2 was kept as the stronger of the two.

## Measurement

Run on 2026-12-22 in a scratch copy of the project with only cells/hoisink_stage.spice changed, on the schematic of every block, with `signoff sim` of core_edge, burst and loop as in attempt 1.

| Figure | tt | ff_hot | Built design, tt and ff_hot |
|---|---|---|---|
| core_edge rise | 159.7 mV | 159.7 mV | 225.4, 216.5 mV |
| burst overshoot | 151.4 mV | 170.6 mV | 183.1, 201.3 mV |
| burst recovery | 73.1 ns | 56.0 ns | 63.8, 50.2 ns |
| phase margin at 8 mA | 41.4 degrees | 37.5 degrees | 51.9, 55.5 degrees |

## Result

This is the lowest overshoot of the three attempts, 151 mV at tt and 171 mV at ff_hot, and it still misses 150 mV at ff_hot. The wider M2 raises the gain of the inner loop through G2, M2, M5 and the PNP base, and the 8 mA margin falls to 37.5 degrees at ff_hot. The change was not kept.

## Where the stretch stands

Every lever that lowers the overshoot by holding G2 or strengthening the local path also raises the inner loop's gain at 8 mA or slows G2's return, and three attempts found none that keeps both the 8 mA margin and the recovery. The built design's 201 mV at ff_hot (183 mV at tt) stays the stretch row's figure, printed as missed.
