# wakeup_short, attempt 3: the OTA's inverting input matched to FB

## Change

When the bias starts, the tail of the OTA falls by about 0.6 V within 5 ns, and through the input pair's gate capacitance it takes FB about 125 mV low. FB recovers through the divider's 96 kOhm over some 30 ns, while VREF, fed from a low impedance, recovers at once, so the OTA holds OUT up to 0.22 V below its preset and M3 well below its standing current for 30 to 40 ns after EN (hand run after 3 us at ss, 125 C and VHI 5.25 V, with the OTA and assist from their schematics and every other block extracted). In this attempt INN of the OTA was fed from VREF through 96 kOhm of res_high_po (0.69 / 201.8 um) with a MIM of 10 x 10 um to VSS, so that INN takes the same kick as FB and the OTA sees it as common mode. The assist was left as built.

## Measurement

Hand runs on 2026-12-24, as in attempt 1, with hoisink_ota from the variant's schematic, hoisink_assist from cells/ and every other block extracted.

| Case | Wake-up |
|---|---|
| ss_cold, 0.5, 1 and 3 us | 0 ns |
| ss_hot_high, 0.5, 1 and 3 us | 31.9, 33.9 and 52.3 ns |
| wakeup_sleep_cold | 0 ns |
| wakeup, tt / ss_cold / ff_hot | 179.2 / 0 / 280.7 ns |
| wakeup, ss_hot_high / ff_cold | 52.2 / 157.8 ns |

A MIM of 9 x 9 um gave 40.4 ns after 3 us at ss_hot_high and 151.7 ns from the long sleep there, and 11 x 11 um 67.5 and 54.2 ns.

## Why it was not kept

With the dip gone, the OTA answers the whole error at once. After a long sleep at ff_hot VLO rests 336 mV high, the OTA drove OUT to its high clamp (1.41 V) within 20 ns of EN, M3 pulled G2 down at about 36 mV/ns, the PNPs fired, and VLO fell to 3.19 V before the loop could stop it. The dip had held the OTA back while the assist's 100 uA pull-down brought VLO down at a controlled rate. The match removes the cause of the short-sleep misses, but it needs a limit on the OTA's push in the first tens of nanoseconds after EN as well, which was not built.
