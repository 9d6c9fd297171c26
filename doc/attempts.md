# Attempts at missed rows

This page records each attempt at a binding row that is still missed, with the run that measured it, so that the row can be judged out of reach or not.

## sleep_rest

The row asks that the passive sleep path rest VLO between 3.300 and 3.465 V at every corner. The path is the divider R1 + R2 to VSS and R3 from VHI, all res_high_po of the same width, so VLO rests at k x VHI with k = (R1 + R2)/(R1 + R2 + R3), and k moves only with the mismatch of one resistor type. Over VHI from 4.75 to 5.25 V the window needs k of at least 3.300/4.75 = 0.695 and at most 3.465/5.25 = 0.660 at once, so no k meets both ends. Each attempt below changed only the length of the five R3 units, and was measured with `signoff sim signoff/hoisink.toml sleep --corner ss_cold` and `--corner ff_hot` on the schematic, on 2026-12-22.

| Attempt | R3 unit length | k | VLO at ss_cold (4.75 V) | VLO at ff_hot (5.25 V) | Row |
|---|---|---|---|---|---|
| 1, as built | 78.4 um | 0.690 | 3.277 V | 3.612 V | missed at both |
| 2 | 76.5 um | 0.695 | 3.302 V | 3.639 V | missed at ff_hot |
| 3 | 90.0 um | 0.660 | 3.135 V | 3.455 V | missed at ss_cold |

Attempt 1 stays, because it rests VLO 20 mV below the target at ss_cold, where wake-up is slowest, and inside the window at tt (3.449 V). An active sleep clamp would meet the window but would break the specification's invariant that the passive path rests VLO in sleep.
