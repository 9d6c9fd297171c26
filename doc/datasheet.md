# hoisink datasheet

hoisink regulates VLO, the floating low rail of high-side level shifters, at 3.30 V from a 5 V VHI. It only sinks current. A standing source of about 300 uA from VHI keeps VLO charged, and the regulator removes that current and the charge that the load dumps into VLO. It is built from hand-written SPICE blocks on the sky130A PDK. The output stage and the sink, which carry the load's edge current, are drawn and extracted. Unless a figure says otherwise, it comes from the whole regulator with the C-only extraction of those two cells and the schematic of the other blocks, with estimated wire loads at the top level.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VHI | supply | 4.75 to 5.25 V | high rail, feeds the standing source and the sleep path |
| VDD | supply | 1.71 to 1.89 V | OTA, bias and EN logic |
| VSS | supply | 0 V | ground and substrate, the PNP collectors |
| VREF | input | 1.200 V | reference, drives only a gate |
| EN | input | 0 or VDD | high to regulate, low to sleep |
| VLO | output | 3.30 V | regulated rail, sinks the load's current |

## Operation

FB, a 4:11 tap of VLO, goes to the OTA's non-inverting input against VREF. The OTA drives M3, whose current flows out of VLO through the diode M1 and sets the gate G2 of M2. M2 feeds the diode M4, and eight M5 units mirror it into the PNP base B. Above about 1.2 mA in M5 the drop across R4 turns on the 32 substrate PNPs, whose collectors are the substrate.

Two paths act on a load edge. G2 is held by 19.5 pF, so a fast rise of VLO raises the source-gate voltage of M2 directly and fires the mirror within a few nanoseconds. The OTA then sets the DC level. Its output carries a series Rz and Cc to VSS for full DC gain and a flat mid-band gain of about 4.7. With M3's source degeneration the loop crossover moves only from about 1.5 MHz at standing to about 11 MHz at an 8 mA sink.

In sleep the bias block stops, M3's switch opens, the standing source opens, and OUT is held at a replica of M3's standing gate voltage. The divider and R3 then rest VLO at 0.690 of VHI. At wake-up the bias starts within about 15 ns, READY closes the standing source, and the fall of ENB_INT kicks G2 close to its standing level through a third of its hold capacitance.

The load is not part of the IP. The testbench fixture is four pulse-triggered level shifters in g5v0d10v5 devices, which together draw about 8.5 mA for 2 ns and then 4.1 mA for 21 ns into VLO on each rising edge at tt (doc/load.md).

![VLO current of the four level shifters at tt](load_current.png)

## Results

doc/results.md holds the full tables of the last sign-off runs. Its main figures, from `signoff run` of signoff/hoisink.toml at commit ea69507 (extracted stage and sink, schematic of the other blocks):

| Figure | tt | worst corner |
|---|---|---|
| static VLO, zero load | 3.300 V | 3.297 V (ff_hot) |
| static VLO, 4 mA sink | 3.305 V | 3.307 V (ss_cold) |
| overshoot in a burst | 183 mV | 201 mV (ff_hot) |
| undershoot in a burst | 11.1 mV | 11.9 mV (ff_hot) |
| recovery after each edge | 63.8 ns | 84.7 ns (ss_cold) |
| wake-up from EN | 129 ns | 134 ns (ss_cold) |
| phase margin, standing and 8 mA | 67.6 and 51.9 degrees | 51.9 degrees (tt) |
| active power | 1.62 mW | |
| sleep current | 8.74 uA | |
| sleep rest | 3.449 V | 3.277 V (ss_cold), 3.612 V (ff_hot) |
| VLO noise, 10 kHz to 10 MHz | 318 uVrms | 366 uVrms |
| rise of VLO on one edge, core alone with GATE held | 225 mV | 225 mV (tt) |

The noise is an estimate from .noise at the operating point. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and the READY pull-down of the standing source's switch is such a device, so the figure may read low.

![Burst at tt](burst_tt.png)

The burst plot is from `make burst` at tt, with the extracted stage and sink and the schematic of the other blocks.

## Layout

The stage and the sink are drawn by layout/hoisink_core.py (gdstk) and pass Magic's full DRC, the kit's KLayout deck and LVS in `signoff run signoff/hoisink_core.toml`. The sink is 76.0 x 51.1 um and the stage 151.7 x 110.5 um, most of it the 19.5 pF G2 hold. M4 sits at the centre of a 3 x 3 array of the mirror's unit devices with a dummy at each end of every row, so the 1:8 ratio shares one centroid. The 32 PNPs are the kit's own cell, placed at a pitch of 6.44 um so that their collector rings merge. doc/stage_sink.md describes both cells.

![hoisink_sink layout](layout_sink.png)

![hoisink_stage layout](layout_stage.png)

Both pictures are drawn from the GDS by `make layout-png`.

## Corner crossings

Beyond the three locked corners, `make crossings` runs the block benches, the core bench, the static and loop benches and the burst at six crossings of process, supply, temperature and passives, on the extracted core (doc/crossings.md). The bias block, the OTA and the divider work at every crossing, and every static, stability and overshoot row is met. Three rows are missed:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss, 125 C, 1.71 V, 4.75 V | recovery | 127.7 ns | 100 ns |
| ff, -40 C, 1.89 V, 5.25 V | recovery | 100.6 ns | 100 ns |
| ss, -40 C, 1.71 V, 4.75 V, res and cap low | core alone on one edge | 261.7 mV | 250 mV |

At 125 C with slow devices the weak-inversion stage gives the least gain at the standing point, so VLO returns slowly after an edge. Fast and cold, the overshoot is the largest and the sink rings briefly. The core alone is weakest with slow devices and the smallest decap, although the whole regulator's burst overshoots only 130 mV there. Each miss is listed in signoff/pending.

## EN falling in a burst

EN must fall only between bursts. With EN falling at 3.25 us, between the two rising edges of the testbench burst (`make en-midburst`, tt, schematic of every block), the sink stops and the second rising edge lifts VLO by 291 mV to 3.58 V. The sleep path then takes 55.5 us to bring VLO back below 3.465 V, into the sleep window, and VLO rests at 3.451 V.

![EN falling mid-burst at tt](en_midburst.png)

## Design choices

| Choice | Reason |
|---|---|
| Substrate PNP array fired by a 1:8 NMOS mirror | The PNPs sink tens of milliamps from a small base current, with their collector in the substrate, as in the high-voltage current-sinking regulator of the reference paper (Section III). |
| Standing source of 5.7 kOhm res_high_po switched by READY | Its current follows VHI - VLO over a resistor and moves far less over the corners than a beta multiplier's (219 to 324 uA out of VLO at 3.22 V in the sinkonly bench). It stays off until the bias has started, so VLO does not climb before the loop can sink. |
| G2 held by 19.5 pF | The local path through M2 then lasts the whole 22 ns pulse of the load. |
| A third of the G2 hold capacitance to ENB_INT | Its fall at wake-up moves G2 by about 0.55 V towards its standing level, which M3 alone would need 250 ns to reach. |
| M3 in weak inversion with 420 Ohm of degeneration | Weak inversion gives a large current swing for a small OTA swing. The degeneration halves M3's gm at 8 mA and leaves the standing gm nearly unchanged, which keeps the margin at 8 mA. |
| R4 of about 580 Ohm | The PNPs turn on once M5 carries 1.2 mA, and the base still empties within a few nanoseconds. |
| Rz of 75 kOhm and Cc of 20 pF at the OTA output | Full DC gain for accuracy, a flat mid-band gain above 100 kHz, and a crossover near 1.5 MHz at standing. |
| OUT clamp and Cc clamp from replicas of M3 | The OTA stores little error during an edge, Cc cannot wind down during a long low error, and Cc starts near its level at power-up. |
| Feed-forward capacitor of 0.1 pF across R1 | A larger one raised the loop gain at 10 to 20 MHz and cost the margin at 8 mA. |
| Sleep ratio 0.690 | It rests VLO inside the window at tt and 23 mV below target at ss_cold, which keeps wake-up short. No passive ratio meets the window over the whole VHI range. |
| OUT preset in sleep from a 0.45 uA replica | OUT leaves sleep at M3's standing gate voltage, so the OTA need not slew at wake-up. |

## Changes from the original architecture

The original architecture set about 40 uA in M1 and M3. M3 carries 16 uA at tt, because a wide M3 in weak inversion gives the full sink with a small OTA swing, and its share of the standing current then stays small during recovery. M1 and M2 are equal (N = 1). R4 is 580 Ohm rather than 300 Ohm, and the feed-forward capacitor is 0.1 pF rather than 0.4 pF. The G2 hold capacitance is 19.5 pF, within the 30 pF that the architecture allows. M4 and M5 use L = 1 um, so that drain-induced barrier lowering does not skew the 1:8 ratio across 3 V of drain difference.

## Not yet done

The Python model, its agreement row and the yield estimate are not built yet, and neither is the second circuit fault, which moves a figure of the model. The three crossing misses above are open. signoff/pending lists each of these.
