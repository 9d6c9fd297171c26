# sleep_rest, attempt 2: k = 0.695

The five R3 units were shortened from 78.4 to 76.5 um, which raises k to 0.695, the least ratio that rests VLO at 3.300 V with VHI at 4.75 V. The analysis is in attempt 1.

## Measurement

Run on 2026-12-22 on the schematic netlists of cells/, with only the R3 length changed:

    signoff sim signoff/hoisink.toml sleep --corner ss_cold
    signoff sim signoff/hoisink.toml sleep --corner ff_hot

| Corner | VHI | VLO in sleep | Row |
|---|---|---|---|
| ss_cold | 4.75 V | 3.302 V | met |
| ff_hot | 5.25 V | 3.639 V | missed, 174 mV high |

## Result

The low end is met and the high end moves further out, as the analysis predicts. The change was reverted, because it gains nothing at ff_hot and removes the 20 mV head start that a low rest gives the wake-up at ss_cold.
