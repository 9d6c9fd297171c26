# Wake-up assist

`hoisink_assist` in `cells/hoisink_assist.spice` sets where G2 sleeps and brings it back after EN. In sleep a weak pMOS pulls G2 to VLO, so that after about 10 us of sleep M1 and M2 carry no current and G2 rests at VLO whatever the leakage. When EN rises, the fall of ENB_INT kicks G2 down by about 0.55 V through a third of its hold, which stops short of its standing level at every corner, and the floor pull-down of the assist takes G2 the rest of the way until a replica of M2 reports about a third of M2's standing current. Where VHI is high, the sleep path also rests VLO well above its target, and a second pull-down, gated by a comparator on VLO, keeps G2 down until VLO is within about 55 mV of 3.30 V. Both pull-downs act only in a short window after EN.

| Port | Direction | Notes |
|---|---|---|
| G2 | inout | the gate of M1 and M2 and the top of the hold capacitance, a port of `hoisink_stage` |
| FBA | input | the assist tap of `hoisink_divider`, 5 of 14 units of its own string from VLO, on from EN |
| VREF | input | the reference pin, one gate |
| VDD, VSS | supply | |
| NBIAS | input | two NBIAS units, each copied to a local diode |
| READY | input | from the bias block, high once the bias has started |
| EN_INT | input | from the bias block, the buffered EN, starts the arming delay and the floor window |
| VLO | inout | the regulated rail, source of the sleep hold and of the M2 replica |

## Operation

XHS, a pfet_g5v0d10v5 of 0.42 / 4 um, joins G2 to VLO while EN is low. Its gate hg comes from a level shifter in the VLO domain (XHP1, XHP2, XHN1, XHN2), which holds hg at VSS in sleep and at VLO while awake and draws no static current in either state. It is about 120 kOhm (107 kOhm at ss_cold, 143 kOhm at ff_hot, from an operating point of the schematic device), so G2 reaches VLO within about 10 us of EN falling, and it takes little of the kick in the few nanoseconds before hg rises at wake-up. After a short EN low, such as 100 ns between bursts, G2 has moved only a few percent of the way, and the kick at wake-up returns it close to its standing level. After 0.5 to 3 us it is part of the way, and VLO has moved from its settled level by up to 37 mV. The wake-up then misses 200 ns at ss_cold after 0.5 us and at ss, 125 C, VDD 1.71 V and VHI 5.25 V after 0.5 to 3 us (benches/wakeup_short.sp, every block extracted, doc/datasheet.md), because VLO stands up to 36.6 mV above its settled level when EN rises, below the comparator's trip, and goes on rising after EN to a peak up to 49.9 mV above that level.

The floor pull-down measures M2 through XFR, a tenth of M2 on the same gate and source. XFN and XFD mirror five times the replica's current against 5 uA from qref (at tt), and what the reference has left over runs XFM, which XFP copies 64 times into G2 through the thick switch XFW. With M2 off the pull-down is 443 uA at tt (345 uA at ss_cold, 591 uA at ff_hot, assist_block bench). It fades out as M2's current approaches about 10 uA, a third of its standing current, so G2 is left above its standing level, and the loop takes over from there. The floor window opens with EN_INT and closes at the timeout below, and XFU holds the switch's source at VDD in sleep. XFR draws about 3 uA from VLO at standing, which the sink does not see. A fifth of M2 raised the overshoot at ff_hot by 1.6 mV this way (doc/failures.md).

The sense string switches on with EN, through its own switch gate SWA in the divider, so FBA has settled over the bias start-up before the assist may act. The window opens once READY is high and the arming delay (XRE, XCE, about 80 kOhm into 0.45 pF from EN_INT) has run out, about 30 ns after EN at tt and 45 ns at ss_cold on the extraction, whichever of the two comes later. It closes 50 to 105 ns after READY, when READY charges XCD through XRD1 and XRD2. Inside the window, and only while the comparator output `above` is high, the gate `on` turns on XNS, and XNM pulls about 100 uA out of G2 (68 to 143 uA over the corners, as the bias current moves). The reference of XNM runs whenever READY is high, so the pull-down starts at its full current, and XNS alone gates it. The pull-down can act neither during a burst nor after a short EN low, because the timeout keeps the window shut until XCD has discharged, and EN falling closes the window at once.

The comparator compares FBA with VREF. FBA comes from a string of 14 res_high_po units from VLO to VSS in the divider, 20 uA while awake, so the charge kick that the OTA's input pair puts on FB when its tail current starts never reaches it. Its own kick, when the comparator's tail current starts, recovers within a few ns on the string's 38 kOhm, and a keeper of about 2 uA holds the tail node near its working level before the bias starts. FBA takes its feed-forward from two MIMs. XCFA, across the upper units, is matched to the capacitance at FBA, so FBA does not overshoot when the string switches on, and XCFL from VLO makes FBA lead a falling VLO by a few ns against the comparator's delay. The comparator trips at VLO 49 to 62 mV above 3.30 V over the three corners on a slow sweep, with no hysteresis. Its spread under mismatch was measured before the tail was doubled, with a sigma of 10.9 mV at VLO in 30 samples at ss_hot, and was not measured again. The settled VLO has its own spread from the OTA's offset, 27 to 31 mV at 3 sigma. The comparator runs whenever the bias does, from a local copy of NBIAS, at 40 uA a side, so its switching stays off the node that the OTA shares.

The comparator's delay and the charge that M1 must still return to G2 after the pull-down stops carry VLO past the trip point, by more where VLO falls faster. A pull-down of 100 uA at tt keeps that fall slow enough that, on the extraction of every block, VLO lands within the 20 mV band at tt and ff_hot, and the wake-up takes 73.8 ns at tt and 51.2 ns at ff_hot (`signoff run --release signoff/hoisink.toml`). A pull-down of 150 uA carried VLO 20 to 30 mV further in hand runs on an earlier extraction of the assist (doc/failures.md).

Where VLO rests below the trip point, at VHI below about 4.83 V, the comparator does not act, and only the floor pull-down and the loop bring VLO into its band. The sleep path rests VLO at 0.693 of VHI, which puts it 10 mV below the target at 4.75 V, and the wake-up there reads 0 ns at ss_cold, because VLO never leaves the 20 mV band.

## Figures

From `signoff run signoff/hoisink_assist.toml` (assist_block bench, benches/blocks/assist_block.sp, the assist, bias block and divider extracted) and `signoff run --release signoff/hoisink.toml` (wakeup bench, every block extracted), at commit 6ebc40f:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip point, VLO above 3.30 V | 53.0 mV | 49.3 mV | 62.1 mV |
| window, from READY (assist_block) | 76.6 ns | 96.6 ns | 65.2 ns |
| window closed, from EN (wakeup) | 86.8 ns | 116.8 ns | 72.5 ns |
| comparator's G2 pull-down inside the window | 100 uA | 71 uA | 142 uA |
| floor pull-down with G2 at VLO | 443 uA | 345 uA | 591 uA |
| comparator's pull-down on-time in the wake-up | 36.5 ns | 0 | 18.7 ns |
| wake-up from EN | 73.8 ns | 0 | 51.2 ns |

The window is longer than on the earlier drawing of the assist (72.7, 90.1 and 62.3 ns from READY), mostly because the floor window adds two gates to rdel_b and the extraction adds about 2 ns of its wiring.

By their sizes the comparator, its local bias and the pull-down reference draw about 120 uA from VDD while awake, and the sense string and its switch gate's pull-up 30 uA from VLO and VHI. The floor's reference adds about 5 uA from VDD and its replica about 3 uA from VLO. They were not measured alone. The active power row of the whole regulator reads 2.01 mW at tt. The sleep hold and its level shifter draw no static current, and the sleep current reads 9.32 uA at tt as before.

The rows of the project's own that guard the assist are assist_threshold (35 to 80 mV), assist_window (closed at most 150 ns after EN), assist_edge (the gate below 0.1 of VDD during a load edge 200 ns after EN, wakeup bench), and assist_burst and assist_chatter (under 1 ns of on-time through a burst, and after a 100 ns EN low between two bursts and through the second, benches/enchatter.sp). The sleep hold and the floor are held to the wake-up from the long-sleep state by wakeup_sleep_cold, wakeup_sleep_low_supply and wakeup_sleep_g2_at_vlo (benches/wakeup_sleep.sp), which read 0 ns. The wake-up after a short sleep is held by wakeup_short_cold and wakeup_short_hot_high (benches/wakeup_short.sp), which miss 200 ns and are on the pending list. A gate driver wired to the inverted arming delay instead of on_b pulls G2 for as long as the regulator is awake and fails static_zero_load, which the planted fault tests/faults/assist_stuck_on.patch shows on the redrawn layout.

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
| XHS | pfet_g5v0d10v5 0.42 / 4 | sleep hold of G2 at VLO, about 120 kOhm, weak so that it takes little of the kick |
| XHP1, XHP2, XHN1, XHN2 | pfet_g5v0d10v5 0.42 / 2, nfet_g5v0d10v5 4 / 0.5 | level shifter for hg, weak pull-ups that the 1.71 V pull-downs overcome |
| XHIP, XHIN | pfet_01v8 1 / 0.15, nfet_01v8 0.5 / 0.15 | EN_INT inverted for XHN2 |
| XFR | pfet_g5v0d10v5 10 / 0.5 | replica of a tenth of M2, small so that its standing current barely moves the mirror's |
| XFN, XFD | nfet_01v8 0.5 / 1, 2.5 / 1 | five times the replica's current against the reference |
| XFS | pfet_01v8 2 / 1 | reference of 5 uA at tt from qref |
| XFM, XFP | nfet_01v8 1 / 0.5, 64 / 0.5 | the reference's remainder copied 64 times, 443 uA at tt with M2 off |
| XFW | nfet_g5v0d10v5 10 / 0.5 | floor switch on G2 |
| XFU | pfet_01v8 1 / 0.15 | holds the floor switch's source at VDD in sleep |
| XFGP1, XFGP2, XFGN1, XFGN2, XFIP, XFIN | logic | floor window, EN_INT and rdel_b |

The assist is drawn by layout/hoisink_assist.py (95.2 x 148.5 um, doc/layout.md) and signed off on its own in signoff/hoisink_assist.toml.
