# wakeup at ss_hot_high, attempt 3: a sleep preset that follows VHI

## What was changed

The OTA's sleep preset holds OUT at a replica of M3's standing gate voltage, so that the OTA need not slew at wake-up. Its replica was fed from VDD through three pfet_01v8, while M3's standing current follows the standing source, (VHI - VLO)/5.7 kOhm. The preset was therefore 30 mV low at ss_hot_high and 32 mV high at ff_rc_high, and Cc takes microseconds to remove such an error. The replica is now fed from VHI through about 4.3 MOhm of res_high_po (about 1 uA), so it follows VHI and the resistor corner, and it is an nfet_g5v0d10v5 of W = 3.6 um, L = 0.5 um over about 8.8 kOhm. Nothing else changed, and the change is kept.

Two further variants were run in scratch copies: the same preset with Cc cut from 20 to 10 pF (zero near 210 kHz), and with Cc at 7 pF (near 300 kHz), to let Cc remove what error is left faster.

## Measurement

On 2026-12-23, with benches/wakeup.sp taking its reference 7.8 us after EN. The first table is `make crossings` and `signoff run signoff/hoisink.toml` on the extracted stage and sink. The others are scratch runs on the schematic of every block, ten mismatch samples each for the second.

| Corner | Before (preset from VDD) | Now |
|---|---|---|
| tt | 146.3 ns | 135.0 ns |
| ff_hot | 126.7 ns | 118.5 ns |
| ff_rc_high | 545.3 ns | 184.4 ns |
| ss_hot_high | 273.0 ns | 214.4 ns |

The "before" column is from the schematic.

| Corner, ten mismatch samples | Wake-up | Samples over 200 ns | Preset error |
|---|---|---|---|
| tt | 126 to 143 ns | 0 | -7.7 to +15.1 mV |
| ss_cold | 0 to 120 ns | 0 | -7.9 to +15.5 mV |
| ff_hot | 111 to 124 ns | 0 | -1.5 to +20.8 mV |
| ff_rc_high | 172 to 193 ns | 0 | +3.4 to +26.1 mV |
| ss_hot_high | 196 to 222 ns | 9 | -11.1 to +11.7 mV |

| Cc | tt | ff_hot | ff_rc_high | ss_hot_high |
|---|---|---|---|---|
| 20 pF (kept) | 135.1 ns | 119.3 ns | 185.5 ns | 212.8 ns |
| 10 pF | 130.2 ns | 112.4 ns | 175.2 ns | 196.4 ns |
| 7 pF | 126.6 ns | 369.4 ns | 554.5 ns | 506.1 ns |

## Result

The preset that follows VHI mends ff_rc_high and takes about 60 ns off ss_hot_high, and every wake-up at the locked corners stays within 200 ns under mismatch. ss_hot_high still misses by about 15 ns. There the last 100 mV of VLO settle at the loop's standing gain, and a preset error of a few millivolts either way moves the result by 10 to 20 ns. A smaller Cc lowers the margin at standing, VLO then rings below its final level after the fast fall, and at 7 pF it stays more than 20 mV low at the fast, hot corners. 10 pF would save about 16 ns at ss_hot_high, which is still not enough with mismatch, and was not kept. The row stays listed in signoff/pending.
