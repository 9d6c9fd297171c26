# Wake-up assist

`hoisink_assist` in `cells/hoisink_assist.spice` shortens the wake-up where the sleep path rests VLO high. At VHI = 5.25 V the passive path rests VLO about 330 mV above its target, and G2, which sleeps one threshold below VLO, must come down by the same amount before M2 and the sink can take VLO down with it. The loop moves G2 only through M3, whose current the OTA sets in proportion to the error, so the last 100 mV settled at the loop's standing bandwidth, with a time constant near 90 ns at ss and 125 C. The assist pulls G2 down with a fixed current while a comparator sees VLO above its target, and only in a short window after READY rises. The sink then follows G2 at its full strength, and the loop takes over within about 20 mV of the target.

| Port | Direction | Notes |
|---|---|---|
| G2 | inout | the gate of M1 and M2 and the top of the hold capacitance, a port of `hoisink_stage` |
| FBA | input | the assist tap of `hoisink_divider`, 5 of 14 units of its own string from VLO, on with the standing source |
| VREF | input | the reference pin, one gate |
| VDD, VSS | supply | |
| NBIAS | input | two NBIAS units, each copied to a local diode |
| READY | input | from the bias block, high once the bias has started |

## Operation

The window opens about 6 ns after READY rises (the arming delay XRE, XCE) and closes 50 to 105 ns later, when READY charges XCD through XRD1 and XRD2. Inside the window, and only while the comparator output `above` is high, the gate `on` turns on XNS, and XNM pulls about 150 uA out of G2 (109 to 207 uA over the corners, as the bias current moves). Outside the window the reference of XNM is cut by XEP as well, so the pull-down can act neither during a burst nor after a short EN low, and EN falling closes the window at once.

The comparator compares FBA with VREF. FBA comes from a string of 14 res_high_po units from VLO to VSS in the divider, switched on with the standing source, so the charge kick that the OTA's input pair puts on FB when its tail current starts never reaches it. A 0.69 by 50 um unit string draws 10 uA while awake. It trips at VLO 52 to 68 mV above 3.30 V over the corners and crossings on a slow sweep, with no hysteresis. With 30 mismatch samples at ss_hot the trip spreads with a sigma of 10.9 mV (38.8 to 83.3 mV). The settled VLO has its own spread from the OTA's offset, 27 to 31 mV at 3 sigma, so the distance from the settled level to the trip point has a sigma of about 15 mV about a mean near 58 mV, and it stays positive to about 3.9 sigma. The comparator runs whenever the bias does, from a local copy of NBIAS, so it has settled before the window opens and its switching stays off the node that the OTA shares.

The comparator's delay of about 3 ns at 20 uA a side, with VLO falling about 10 mV/ns, and the charge that M1 must still return to G2 after the pull-down stops, carry VLO 30 to 80 mV past the trip point. VLO therefore comes to rest between 19 mV below its settled level (tt) and 22 mV above it (ss_cold_high) at the corners and crossings, and the loop settles the rest (`signoff run signoff/hoisink.toml` and `make crossings`, wake-up waveforms). The trip point is not raised by that distance, although that would keep VLO above the settled level at 3 sigma: a landing more than 20 mV above the settled level leaves the last millivolts to the loop's slow tail, and in ten scratch samples at ss_hot_high a trip about 25 mV higher gave wake-ups of up to 188 ns against 143 ns at the trip point kept. Those scratch runs simulated the stage from its schematic, with the comparator's earlier 8 um loads and the sink of 20 PNPs. In the tail of the mismatch spread the loop therefore takes over slightly below the settled level, and such samples take up to 186 ns today (`make wakeup-mismatch`, extracted core, doc/crossings.md).

Where VLO rests below the trip point, at VHI below about 4.83 V, the assist does not act, and the wake-up is the loop's own. The sleep path rests VLO at 0.693 of VHI, which puts it 10 mV below the target at 4.75 V.

## Figures

From the assist_block bench (benches/blocks/assist_block.sp, schematic of the bias, divider and assist) in `signoff run signoff/hoisink.toml` at tt, ss_cold and ff_hot and in `make crossings`:

| Figure | Range over the corners and crossings |
|---|---|
| trip point, VLO above 3.30 V | 51.5 to 67.7 mV |
| window, from READY | 51 to 103 ns |
| G2 pull-down inside the window | 109 uA (ss_cold) to 207 uA (ff_hot), 149 uA at tt, following the bias current |
| comparator and local bias, from VDD | about 80 uA while awake (0.19 mW of the active power at tt with the 10 uA of the sense string), 1.2 uA of leakage in sleep at ff_hot |

The rows of the project's own that guard the assist are assist_threshold (35 to 80 mV), assist_window (closed at most 150 ns after EN), assist_edge (the gate below 0.1 of VDD during a load edge 200 ns after EN, wakeup bench), and assist_burst and assist_chatter (under 1 ns of on-time through a burst, and after a 100 ns EN low between two bursts and through the second, benches/enchatter.sp). A stuck-on assist takes VLO to 1.24 V at tt and fails static_zero_load, which the planted fault tests/faults/assist_stuck_on.patch shows.

## Sizes

| Device | Size (W / L, um) | Reason |
|---|---|---|
| XQN, XQD, XQC, XNC | 4 / 1 | local copy of NBIAS for the comparator |
| XCT | nfet_01v8 16 / 1 | four units, 20 uA a side, about 3 ns of delay |
| XCA, XCB | nfet_01v8 8 / 2 | the OTA's input pair size |
| XLA, XLB | pfet_01v8_lvt 16 / 1 | drain headroom for the pair at 1.71 V and ss, and a trip sigma of 11 mV at VLO instead of 18 mV with 8 / 0.5 |
| XS2P, XS2N | pfet_01v8_lvt 8 / 0.5, nfet_01v8 8 / 1 | second stage at the mirror's W/L, small so that cb recovers quickly |
| XRD1, XRD2, XCD | res_high_po 0.35 / 45 twice, MIM 22 x 22 | timeout, about 90 kOhm into 1 pF |
| XRE, XCE | res_high_po 0.35 / 20, MIM 15 x 15 | arming delay, about 6 ns |
| XPN, XPD, XPO, XND | 4 / 1, XND nfet_01v8 2 / 0.5 | pull-down reference, cut by XEP outside the window |
| XNM | nfet_01v8 30 / 0.5 | 15 times XND, 150 uA at tt |
| XNS | nfet_g5v0d10v5 10 / 0.5 | switch, G2 sits 2.2 to 3.4 V above VSS |
| XAU | pfet_01v8 1 / 0.15 | holds the switch's source at VDD in sleep, whose leakage otherwise lowered the sleep rest by 5 mV at ff and 125 C |

The assist is not drawn yet. It is a leaf cell of the models configuration and is simulated from its schematic.
