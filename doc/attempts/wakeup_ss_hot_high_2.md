# wakeup at ss_hot_high, attempt 2: a G2 standing feed and a preset set high when hot

## What was changed

- A G2 standing feed in hoisink_divider: a pfet_g5v0d10v5 switch on the standing source's gate and about 30 kOhm of res_high_po from VLO into G2. M3 then carried about 46 uA at standing at tt instead of 21 uA, which doubles its gm and the loop gain at the standing point without a change at G2.
- RS3 from about 420 to 630 Ohm, because the feed alone took the undershoot at ff_rc_high to 23 mV and the recovery there to 101 ns.
- The OTA's sleep preset fed from VHI through about 4.3 MOhm of res_high_po, with a replica of W = 1.5 um that set the preset 25 to 36 mV above M3's standing gate voltage at 125 C. VLO then headed below its final level while it came down from a high rest.

The stage was redrawn with G2 as a port and the longer RS3, and it passed DRC and LVS.

## Measurement

On 2026-12-23. `make crossings` with benches/wakeup.sp as it then was (reference 2.1 us after EN) read 188.5 ns at ss_hot_high on the extracted core, and every other crossing row was met. A review then ran the bench to 8 us. Against VLO 7.8 us after EN, in scratch runs on the schematic of every block:

| Corner | Reference 2.1 us after EN | Reference 7.8 us after EN | Preset error |
|---|---|---|---|
| tt | 129.2 ns | 126.0 ns | +7.6 mV |
| ff_hot | 105.5 ns | 323.6 ns | +27.2 mV |
| ff_rc_high | 172.2 ns | 486.0 ns | +31.5 mV |
| ss_hot_high | 187.5 ns | 475.6 ns | +25.1 mV |

VLO dipped 21 to 23 mV below its settled level at the three hot corners and came back only through Cc. With ten mismatch samples the review found 6 of 10 samples over 200 ns at ff_hot even on the old reference. Two variants of the same feed with the preset near zero when hot gave 197 ns at ss_hot_high on the new reference (replica W = 2.1 um, and a feed of 15 uA with W = 2.6 um), but the first took 244 ns at ss_cold, where its preset fell 17 mV low.

## Result

The high preset met the row only against an unsettled reference, and the feed alone does not bring ss_hot_high under 200 ns with margin for mismatch. It also raised the VLO noise by about a fifth and cost 6 to 11 degrees of standing margin. The change was withdrawn, and the wake-up bench now takes its reference 7.8 us after EN.
