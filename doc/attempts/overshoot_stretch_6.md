# overshoot_stretch, attempt 6: a filter between M1 and G2 on top of attempt 5

The analysis is in attempt 4. Attempt 5 meets 150 mV with about 2 mV to spare at ff_hot and ff_cold. The model puts a perfect hold of G2 at 7 to 9 mV, and at ff_cold, where VLO sits near its peak for the second half of the plateau, G2's rise is a quarter of the overshoot. This attempt holds G2 better with the filter of attempt 1, made small enough for the 8 mA margin that attempt 5 gained.

## What was changed

On top of attempt 5, M1's gate and drain and M3's drain were moved to a new node D1, and a res_high_po of w = 2.85 um and l = 2.9 um (about 420 Ohm, the size of M3's degeneration) was placed from D1 to G2. No current flows in it at DC, so the standing point and the sleep preset of OUT are unchanged. During an edge, M1 charges the hold through the resistor.

The resistor was chosen on the schematic (`signoff sim ... --schematic`, scratch copies, with the sink of attempt 5):

| Filter | ff_hot | ff_cold | 8 mA margin at ss_hot |
|---|---|---|---|
| none (attempt 5) | 146.0 mV | | 54.8 degrees, extracted |
| 420 Ohm (l = 2.9 um) | 143.3 mV | 136.9 mV | 48.5 degrees |
| 640 Ohm (l = 5.5 um) | 142.8 mV | 134.8 mV | 46.3 degrees |
| 1.1 kOhm (l = 8.5 um) | 142.2 mV | 133.3 mV | 44.6 degrees |

The filter was drawn in layout/hoisink_core.py. The M1 and M2 row keeps its interdigitation, but each drain pair now has its own gate bar, so that the six M1 bars and the five M2 bars can be joined apart. The M2 bars are joined on met2 along the bar row and dropped to the G2 bus. The M1 drains are joined on met2 across the row as D1, and the M3 drains rise to it on met3 over the G2 bus. The resistor stands right of the devices, its lower head on the G2 bus and its upper head on D1.

## Measurement

Run on 2026-12-23 in a scratch copy of the project with the cells and layout of attempt 5 and this change to cells/hoisink_stage.spice and layout/hoisink_core.py, on the C-only extraction of the drawn stage and sink and the schematic of the other blocks, with the commands of attempt 5. `signoff run signoff/hoisink_core.toml` passed DRC, LVS and core_edge, and the extraction holds the resistor between d1 and g2.

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot | ss_hot_high | ss_rc_low | ff_rc_high | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| burst overshoot (mV) | 123.7 | 101.0 | 145.4 | 137.9 | 111.5 | 123.0 | 108.7 | 132.7 | 116.5 | 126.3 |
| burst undershoot (mV) | 5.3 | 5.2 | 12.8 | 9.6 | 0.8 | 12.1 | 7.3 | 11.4 | 4.4 | 5.1 |
| burst recovery (ns) | 47.0 | 80.5 | 24.2 | 36.1 | 74.0 | 35.1 | 60.0 | 38.1 | 46.4 | 55.9 |
| phase margin, standing (degrees) | 69.2 | 69.4 | 69.4 | 66.9 | 69.9 | 71.0 | 68.0 | 70.4 | 69.8 | 69.2 |
| phase margin, 8 mA (degrees) | 63.2 | 66.9 | 58.0 | 74.9 | 47.7 | 47.8 | 63.7 | 62.2 | 66.9 | 58.0 |
| sink_only (uA) | 274.8 | 218.4 | 325.4 | 391.9 | 179.6 | 250.8 | 292.0 | 244.3 | 297.8 | 229.6 |
| wake-up (ns) | 155.3 | 130.2 | 128.1 | 102.7 | 21.0 | 232.7 | 16.1 | 198.5 | 181.4 | 15.9 |
| wake-up of attempt 5 (ns) | 133.0 | 112.1 | 116.0 | 90.5 | 20.9 | 210.8 | 16.1 | 180.5 | 161.0 | 15.9 |
| core_edge rise (mV) | 129.8 | 130.0 | 126.5 | 138.5 | 148.7 | 125.8 | 147.3 | 126.2 | 113.8 | 149.6 |
| model overshoot_error_mv | 12.2 | 7.3 | 21.2 | | | | | | | |

Static VLO stayed within 3.296 to 3.306 V at every corner and crossing, and within 3.278 to 3.319 V over the 30 mismatch samples. Sleep current at tt was 9.28 uA and the power-up error at most 4.5 mV.

## Result

The filter takes the overshoot to 145.4 mV at ff_hot and 137.9 mV at ff_cold, and it lowers the undershoot at every fast corner. It costs 7 degrees of the 8 mA margin at ss_hot (47.7 degrees, below the earlier 50.8), and it lengthens the wake-up by 12 to 22 ns at seven of the ten corners. Only ss_hot, ss_rc_low and ff_hot_low, which wake within 21 ns, are unchanged. At ss_hot_high the wake-up takes 232.7 ns against 214.4 ns before these attempts, and at ff_rc_high 198.5 ns, 1.5 ns inside its row. At tt VLO is still 74.7 mV above its final level 100 ns after EN, against 48.8 mV in attempt 5, so VLO comes down more slowly after the kick of ENB_INT on G2. Why the filter slows that descent was not investigated. The change was not kept, and attempt 5 stays the kept version.
