# overshoot_stretch, attempt 1: a resistor between M1 and G2

## Why the overshoot sits near 200 mV

The stretch row asks for at most 150 mV of peak overshoot through a burst at every corner. As built, the burst overshoots 183 mV at tt, 138 mV at ss_cold and 201 mV at ff_hot (`signoff run signoff/hoisink.toml`, extracted stage and sink). The peak comes near the end of the 20 ns, 4 mA plateau of each edge, so it is set by how far VLO must rise before the local path through M2 sinks the plateau current, not by the 2 ns spike. Most of that rise is G2's droop. M1 is a diode in weak inversion from VLO to G2, so a rise of VLO raises its current exponentially, and that current charges the 19.5 pF hold capacitance. G2 climbs 130 to 146 mV during one edge of core_edge and takes M2's source-gate voltage with it. With G2 clamped, the core alone rises 162 mV at tt instead of 226 mV.

The levers are a better hold of G2 (a filter between M1 and G2, a smaller M1 against M2, more hold capacitance) and a stronger local path (a wider M2, a larger R4). Each also acts on the loop. The margin at 8 mA is set by the inner loop through G2, M2, M5 and the PNP base at ff_hot, and the recovery after an edge by how fast G2 returns. Both are binding rows.

## What was changed

M1's gate and drain and M3's drain were moved to a new node D1, and a res_high_po of w = 0.69 um and l = 8 um (about 3.8 kOhm) was placed from D1 to G2. At small signal this is close to the diode's own 1/gm1 at the standing point, so the G2 pole stays near where it was at standing. A fast rise of VLO now charges the hold capacitance through the resistor, with a current that grows linearly with the rise instead of exponentially.

## Measurement

Run on 2026-12-22 in a scratch copy of the project with only cells/hoisink_stage.spice changed, on the schematic of every block (the change was not drawn), with `signoff sim CONFIG BENCH --corner CORNER` on a copy of signoff/hoisink.toml without layout keys, and benches/core_edge.sp on the stage and sink alone.

| Figure | tt | ss_cold | ff_hot | Built design, tt and ff_hot |
|---|---|---|---|---|
| core_edge rise | 174.7 mV | 169.6 mV | 172.3 mV | 225.4, 216.5 mV |
| G2 rise in core_edge | 46 mV | 42 mV | 46 mV | 146, 130 mV |
| burst overshoot | 163.7 mV | | 182.2 mV | 183.1, 201.3 mV |
| burst recovery | 88.3 ns | | 68.9 ns | 63.8, 50.2 ns |
| phase margin at 8 mA | 42.8 degrees | 46.8 degrees | 38.5 degrees | 51.9, 55.5 degrees |

## Result

The droop of G2 falls by two thirds, but the burst overshoot falls only 19 to 20 mV, because the OTA and the base of the PNPs take part in the burst. The fixed resistor puts a pole near 2 MHz on G2 at 8 mA, where M1's own gm would have put it far higher, and the 8 mA margin falls below 45 degrees at tt and ff_hot. The change was not kept.
