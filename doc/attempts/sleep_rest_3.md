# sleep_rest, attempt 3: k = 0.660

The five R3 units were lengthened from 78.4 to 90.0 um, which lowers k to 0.660, the largest ratio that rests VLO at 3.465 V with VHI at 5.25 V. The analysis is in attempt 1.

## Measurement

Run on 2026-12-22 on the schematic netlists of cells/, with only the R3 length changed:

    signoff sim signoff/hoisink.toml sleep --corner ss_cold
    signoff sim signoff/hoisink.toml sleep --corner ff_hot

| Corner | VHI | VLO in sleep | Row |
|---|---|---|---|
| ss_cold | 4.75 V | 3.135 V | missed, 165 mV low |
| ff_hot | 5.25 V | 3.455 V | met |

## Result

The high end is met and the low end falls 165 mV short, as the analysis predicts. A rest that low would also make the loop lift VLO by 165 mV at wake-up at ss_cold. The change was reverted to k = 0.690.
