# overshoot_stretch, attempt 4: a short-channel mirror and a larger R4

Attempts 1 to 3 were made on the stage and sink before R4, M1, M2, the hold and the PNP array were resized (doc/crossings.md). This attempt and the next start from the sizes after that resize, where the burst reads 154.2 mV at ff_hot and 154.5 mV at the crossing ff_cold on the extracted core.

## Where the overshoot comes from

A copy of benches/burst.sp that also saves OUT, G2, DRIVE, B and FB was run at ff_hot and ff_cold in a scratch copy (extracted stage and sink). The largest peak follows the rising edge at 3.1 us.

| Figure at the peak | ff_hot | ff_cold |
|---|---|---|
| time of the peak after the edge | 11 ns | 13 ns, flat from 10 to 17 ns |
| rise of VLO | 154.2 mV | 154.5 mV |
| rise of M2's source-gate voltage | 126 mV | 113 mV |
| rise of G2 | 27 mV | 41 mV |
| rise of OUT by the peak, and by the end of the plateau | 0.13 V, 0.23 V | 0.18 V, 0.25 V |
| VLO - B at the peak | 0.67 V | 0.91 V |

At ff_hot the peak comes in the middle of the plateau, while the sink is still catching up with the edge. At ff_cold the sink has caught up by 10 ns and VLO stays near its peak to the end of the plateau, so the figure there is set by the static gain of the local path at 4 mA and by G2's rise. In the whole regulator the OTA pulls G2 down through M3 during the edge, so G2 rises far less than in core_edge, and its rise is a fifth to a quarter of the overshoot.

The model was run with its inputs from the model bench's block runs at ff_hot and tt, with one input changed at a time (a scratch script calling model/equations.py).

| Change in the model | ff_hot | tt |
|---|---|---|
| none | 134.9 mV | 124.7 mV |
| G2 held | 128.0 mV | 116.0 mV |
| M1's current x 0.67 | 130.9 mV | 119.9 mV |
| C_G2 x 1.15 | 133.9 mV | 123.5 mV |
| M2 and the local path x 1.5 | 133.3 mV | 122.8 mV |
| sink lag x 0.7 | 128.0 mV | 120.9 mV |
| Cff x 2 | 134.2 mV | 122.8 mV |

Even a perfect hold takes only 7 to 9 mV off, and a sink 30 % faster is worth as much at ff_hot. Single changes of the schematic cells were then run through the burst at ff_hot and ff_cold (`signoff sim ... burst --schematic`, scratch copies).

| Change | ff_hot | ff_cold | Other figures |
|---|---|---|---|
| M1 at 80 um | 147.7 mV | 143.3 mV | undershoot 20.1 mV and recovery 81 ns at ff_cold, 8 mA margin 46.1 degrees at ss_hot |
| M1 at 100 um | 150.0 mV | 148.2 mV | 8 mA margin 48.8 degrees at ss_hot |
| M4 and M5 at L = 0.5 um | 148.8 mV | 151.6 mV | 8 mA margin 53.7 degrees at ss_hot |
| 16 PNPs | 153.4 mV | 155.2 mV | |
| a 1 pF MIM from VLO to DRIVE | 168.7 mV | 161.0 mV | DRIVE must swing more than VLO, so the capacitor loads it |
| R4 at l = 10 um with M4 and M5 at L = 0.5 um | 141.3 mV | 143.4 mV | 8 mA margin 53.5 degrees at ss_hot |

## What was changed

M4 and the eight M5 units were shortened from L = 1 to 0.5 um, which lowers the capacitance on DRIVE and raises the mirror's gm, and R4 was lengthened from 8.5 to 10 um (about 1.3 kOhm), so the PNPs turn on at a smaller M5 current. In layout/hoisink_core.py MIRROR_L and R4_L were changed. The longer R4 put its low head 0.2 um below the met3 base row of the second PNP row, under the met3 spacing, so the script now merges the head with a base row that it would stand that close to (both are B).

## Measurement

Run on 2026-12-23 in a scratch copy of the project with cells/hoisink_sink.spice and layout/hoisink_core.py changed, on the C-only extraction of the drawn stage and sink and the schematic of the other blocks:

    make layout
    signoff run signoff/hoisink_core.toml -j 2
    signoff sim signoff/hoisink.toml burst loop static sinkonly wakeup sleep powerup --corner tt,ss_cold,ff_hot -j 2
    signoff sim sweeps/crossings.toml burst loop static sinkonly wakeup core_edge --corner ff_cold,ss_hot,ss_hot_high,ss_rc_low,ff_rc_high,ss_cold_high,ff_hot_low -j 2
    signoff sim signoff/hoisink.toml model --corner tt,ss_cold,ff_hot -j 2

`signoff run signoff/hoisink_core.toml` passed DRC, LVS and core_edge (123.8 to 141.7 mV at the three corners).

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot | ss_hot_high | ss_rc_low | ff_rc_high | ss_cold_high | ff_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| burst overshoot (mV) | 127.0 | 107.7 | 142.4 | 143.9 | 114.2 | 121.4 | 115.0 | 133.1 | 121.4 | 127.7 |
| burst undershoot (mV) | 7.4 | 7.4 | 12.7 | 17.0 | 0 | 13.9 | 9.2 | 14.8 | 10.2 | 10.3 |
| burst recovery (ns) | 46.0 | 79.9 | 24.5 | 30.3 | 87.8 | 35.2 | 62.3 | 38.1 | 38.9 | 65.8 |
| burst settled error (mV) | 11.3 | 6.3 | 13.0 | 8.2 | 9.2 | 16.3 | 6.1 | 25.1 | 8.9 | 13.0 |
| phase margin, standing (degrees) | 69.2 | 69.2 | 69.8 | 67.5 | 69.3 | 70.6 | 68.1 | 70.5 | 69.0 | 56.0 |
| phase margin, 8 mA (degrees) | 67.1 | 66.7 | 63.1 | 60.3 | 53.2 | 53.4 | 63.7 | 67.4 | 64.9 | 63.1 |
| sink_only (uA) | 245.9 | 202.7 | 268.6 | 363.4 | 148.6 | 219.1 | 273.8 | 198.1 | 282.2 | 170.9 |
| wake-up (ns) | 985.1 | 447.4 | 1236.1 | 478.1 | 1669.3 | 1461.8 | 225.4 | 1986.1 | 137.3 | 815.1 |
| core_edge rise (mV) | 134.3 | 141.7 | 123.8 | 146.5 | 149.9 | 123.7 | 160.8 | 125.9 | 124.5 | 150.4 |
| model overshoot_error_mv | 7.7 | 3.9 | 16.6 | | | | | | | |

Today's design wakes in 135 ns at tt, 112 ns at ss_cold, 118 ns at ff_hot, 89.4 ns at ff_cold, 21.1 ns at ss_hot and 214.4 ns at ss_hot_high. Static VLO stayed within 3.288 to 3.305 V at every corner and crossing, and within 3.273 to 3.318 V over the 30 mismatch samples. Sleep current at tt was 9.28 uA and the power-up error at most 4.1 mV.

## Result

The overshoot meets 150 mV at every corner and crossing (143.9 mV at ff_cold), and every burst, loop, static and sink-only row is met, but the wake-up misses at nine of ten corners. The shorter mirror has a lower threshold and more drain-induced barrier lowering, so M5 carries more per unit of M2's current, and M1 and M3 carry less at standing. At ff_hot OUT stands 61 mV lower (0.526 V against 0.587 V) and G2 42 mV higher. The sleep preset of OUT is a replica of M3 at its former standing current, so at wake-up OUT starts too high. The sink then pulls VLO about 32 mV below its final level (3.268 V at 0.4 us at tt), and VLO returns at the pace of Cc (3.289 V at 2 us). The standing margin at ff_hot_low also fell from 69.0 to 56.0 degrees. The change was not kept.
