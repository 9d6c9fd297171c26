# Wake-up assist

`hoisink_assist` in `cells/hoisink_assist.spice` shortens the wake-up where the sleep path rests VLO high. At VHI = 5.25 V the passive path rests VLO about 330 mV above its target, and G2, which sleeps one threshold below VLO, must come down by the same amount before M2 and the sink can take VLO down with it. The loop moves G2 only through M3, whose current the OTA sets in proportion to the error, so the last 100 mV settled at the loop's standing bandwidth, with a time constant near 90 ns at ss and 125 C. The assist pulls G2 down with a fixed current while a comparator sees VLO above its target, and only in a short window after EN. The sink then follows G2 at its full strength, and the loop takes over within about 20 mV of the target.

| Port | Direction | Notes |
|---|---|---|
| G2 | inout | the gate of M1 and M2 and the top of the hold capacitance, a port of `hoisink_stage` |
| FBA | input | the assist tap of `hoisink_divider`, 5 of 14 units of its own string from VLO, on from EN |
| VREF | input | the reference pin, one gate |
| VDD, VSS | supply | |
| NBIAS | input | two NBIAS units, each copied to a local diode |
| READY | input | from the bias block, high once the bias has started |
| EN_INT | input | from the bias block, the buffered EN, starts the arming delay |

## Operation

The sense string switches on with EN, through its own switch gate SWA in the divider, so FBA has settled over the bias start-up before the assist may act. The window opens once READY is high and the arming delay (XRE, XCE, about 80 kOhm into 0.45 pF from EN_INT) has run out, about 30 ns after EN at tt and 45 ns at ss_cold on the extraction, whichever of the two comes later. It closes 50 to 105 ns after READY, when READY charges XCD through XRD1 and XRD2. Inside the window, and only while the comparator output `above` is high, the gate `on` turns on XNS, and XNM pulls about 100 uA out of G2 (68 to 143 uA over the corners, as the bias current moves). The reference of XNM runs whenever READY is high, so the pull-down starts at its full current, and XNS alone gates it. The pull-down can act neither during a burst nor after a short EN low, because the timeout keeps the window shut until XCD has discharged, and EN falling closes the window at once.

The comparator compares FBA with VREF. FBA comes from a string of 14 res_high_po units from VLO to VSS in the divider, 20 uA while awake, so the charge kick that the OTA's input pair puts on FB when its tail current starts never reaches it. Its own kick, when the comparator's tail current starts, recovers within a few ns on the string's 38 kOhm, and a keeper of about 2 uA holds the tail node near its working level before the bias starts. FBA takes its feed-forward from two MIMs. XCFA, across the upper units, is matched to the capacitance at FBA, so FBA does not overshoot when the string switches on, and XCFL from VLO makes FBA lead a falling VLO by a few ns against the comparator's delay. The comparator trips at VLO 49 to 62 mV above 3.30 V over the three corners on a slow sweep, with no hysteresis. Its spread under mismatch was measured before the tail was doubled, with a sigma of 10.9 mV at VLO in 30 samples at ss_hot, and was not measured again. The settled VLO has its own spread from the OTA's offset, 27 to 31 mV at 3 sigma. The comparator runs whenever the bias does, from a local copy of NBIAS, at 40 uA a side, so its switching stays off the node that the OTA shares.

The comparator's delay and the charge that M1 must still return to G2 after the pull-down stops carry VLO past the trip point, by more where VLO falls faster. A pull-down of 100 uA at tt keeps that fall slow enough that, on the extraction of every block, VLO lands within the 20 mV band at tt and ff_hot, and the wake-up takes 73.2 ns at tt and 50.7 ns at ff_hot (`signoff run --release signoff/hoisink.toml`). A pull-down of 150 uA carried VLO 20 to 30 mV further in hand runs on an earlier extraction of the assist (doc/failures.md).

Where VLO rests below the trip point, at VHI below about 4.83 V, the assist does not act, and the wake-up is the loop's own (126.4 ns at ss_cold). The sleep path rests VLO at 0.693 of VHI, which puts it 10 mV below the target at 4.75 V.

## Figures

From `signoff run --release signoff/hoisink.toml`, every block simulated from its C-only extraction, assist_block bench (benches/blocks/assist_block.sp) and wakeup bench:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip point, VLO above 3.30 V | 53.0 mV | 49.2 mV | 62.1 mV |
| window, from READY (assist_block) | 72.7 ns | 90.1 ns | 62.3 ns |
| window closed, from EN (wakeup) | 85.7 ns | 114.4 ns | 71.7 ns |
| G2 pull-down inside the window | 100 uA | 68 uA | 143 uA |
| assist on-time in the wake-up | 36.0 ns | 0 | 16.7 ns |

By their sizes the comparator, its local bias and the pull-down reference draw about 120 uA from VDD while awake, and the sense string and its switch gate's pull-up 30 uA from VLO and VHI. They were not measured alone. The active power row of the whole regulator reads 2.00 mW at tt.

The rows of the project's own that guard the assist are assist_threshold (35 to 80 mV), assist_window (closed at most 150 ns after EN), assist_edge (the gate below 0.1 of VDD during a load edge 200 ns after EN, wakeup bench), and assist_burst and assist_chatter (under 1 ns of on-time through a burst, and after a 100 ns EN low between two bursts and through the second, benches/enchatter.sp). A gate driver wired to the inverted arming delay instead of on_b pulls G2 for as long as the regulator is awake and fails static_zero_load, which the planted fault tests/faults/assist_stuck_on.patch shows on the redrawn layout.

## Sizes

| Device | Size (W / L, um) | Reason |
|---|---|---|
| XQN, XQD, XQC, XNC | 4 / 1 | local copy of NBIAS for the comparator |
| XCT | nfet_01v8 32 / 1 | eight units, 40 uA a side, for a shorter delay on the extraction |
| XKA, XKB | nfet_01v8 0.42 / 4 | tail keeper, about 2 uA while FBA is up, none in sleep |
| XCA, XCB | nfet_01v8 8 / 2 | the OTA's input pair size |
| XLA, XLB | pfet_01v8_lvt 16 / 1 | drain headroom for the pair at 1.71 V and ss, and a trip sigma of 11 mV at VLO instead of 18 mV with 8 / 0.5 |
| XS2P, XS2N | pfet_01v8_lvt 8 / 0.5, nfet_01v8 16 / 1 | second stage, XS2N at four tail units so that it trips where the pair balances, XS2P small so that cb recovers quickly |
| XRD1, XRD2, XCD | res_high_po 0.35 / 45 twice, MIM 22 x 22 | timeout, about 90 kOhm into 1 pF |
| XRE, XCE | res_high_po 0.35 / 80, MIM 15 x 15 | arming delay from EN, about 25 ns |
| XPN, XPD, XPO, XND | 4 / 1, XND nfet_01v8 2 / 0.5 | pull-down reference, on while READY is high |
| XNM | nfet_01v8 20 / 0.5 | 10 times XND, 100 uA at tt |
| XNS | nfet_g5v0d10v5 10 / 0.5 | switch, G2 sits 2.2 to 3.4 V above VSS |
| XAU | pfet_01v8 1 / 0.15 | holds the switch's source at VDD in sleep, whose leakage otherwise lowered the sleep rest by 5 mV at ff and 125 C |

The assist is drawn by layout/hoisink_assist.py (79.8 x 138.1 um, doc/layout.md) and signed off on its own in signoff/hoisink_assist.toml.
