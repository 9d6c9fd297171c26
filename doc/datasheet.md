# hoisink datasheet

hoisink holds VLO, the floating low rail of high-side level shifters, at 3.30 V from a 5 V supply VHI, and absorbs the charge that the shifters dump into VLO on every rising edge. It only sinks current. A standing source of about 300 uA from VHI keeps VLO charged, and the regulator removes that current and the load's through a 1:8 NMOS mirror that fires 20 substrate PNPs. A 300 pF MIM capacitor holds VLO for the first nanoseconds of an edge. hoisink is built on the sky130A PDK from hand-written SPICE blocks, and its output stage and sink are drawn, checked and extracted.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VHI | supply | 4.75 to 5.25 V | high rail, feeds the standing source and the sleep path |
| VDD | supply | 1.71 to 1.89 V | OTA, bias and EN logic |
| VSS | supply | 0 V | ground and substrate, the PNP collectors |
| VREF | input | 1.200 V | reference, drives only a gate |
| EN | input | 0 or VDD | high to regulate, low to sleep |
| VLO | output | 3.30 V | regulated rail, sinks the load's current |

The temperature range is -40 to 125 C. VLO carries up to 12 mA, so connect it and VSS with straps that can carry that current.

## Normal operation

With EN high, FB, a 4:11 tap of VLO, goes to the OTA's non-inverting input against VREF. The OTA drives M3, whose current flows out of VLO through the diode M1 and sets the gate G2 of M2. M2 feeds the diode M4, and eight M5 units mirror it into the PNP base B. Above about 0.6 mA in M5 the drop across R4 turns on the PNPs, whose collectors are the substrate. Every path of the regulator takes current out of VLO, and only the standing source and the sleep path lift it.

Two paths act on a load edge. G2 is held by 26 pF, so a fast rise of VLO raises the source-gate voltage of M2 directly and fires the mirror within a few nanoseconds. The OTA then sets the DC level. Its output carries a series Rz and Cc to VSS for full DC gain and a flat mid-band gain, and with M3's source degeneration the loop crossover moves only from about 1.4 MHz at standing to about 8 MHz at an 8 mA sink (tt).

The load is not part of the IP. The testbench fixture is four pulse-triggered level shifters in g5v0d10v5 devices, fed through a wire RC, which together draw about 8.5 mA for 2 ns and then 4.1 mA for 21 ns into VLO on each rising edge at tt (doc/load.md). They switch at 5 MHz in 400 ns bursts.

![VLO current of the four level shifters at tt](load_current.png)

![VLO through a burst at the three corners](burst_corners.png)

Each rising edge lifts VLO by 113 to 154 mV, and VLO is back within 20 mV of its level before the burst within 26 to 80 ns. The peak comes within the 20 ns plateau, 10 to 25 ns after the edge, once the local path through M2 and the PNPs has caught up with the load.

## Sleep, wake-up and EN timing

With EN low, the bias block stops, M3's switch opens, the standing source opens, and the OTA's output is held at a replica of M3's standing gate voltage. The divider and R3 then rest VLO at 0.690 of VHI, which is 3.449 V at 5.0 V. The sleep current from both supplies is 9.28 uA at tt, where the specification states its 10 uA limit. It is 8.07 uA at ss_cold and 11.9 uA at ff_hot, where VHI at 5.25 V and low-resistance passives raise the current of the sleep path and of the preset's feed (`signoff sim signoff/hoisink.toml sleep`, extracted core). The preset's feed adds about 0.55 uA of this against the earlier feed from VDD.

When EN rises, the bias starts within about 15 ns, READY closes the standing source, and the fall of ENB_INT kicks G2 close to its standing level through a third of its hold capacitance. VLO is within 20 mV of its settled level 112 to 135 ns after EN at the three signed-off corners, judged against VLO 7.8 us after EN. In sleep the OTA's output is held at a replica of M3's standing gate voltage, fed from VHI so that it follows M3's standing current. Whatever error is left in that preset settles through Cc over a few microseconds, so with mismatch the wake-up varies by about 20 ns at tt (126 to 143 ns in ten samples, schematic). Wake-up is slowest where VHI is high and the silicon slow and hot, because the sleep path then rests VLO highest (3.62 V at 5.25 V) and the loop has the least gain at its standing point. At ss, 125 C, VDD 1.71 V and VHI 5.25 V it takes about 214 ns, which misses the 200 ns row (see Corner crossings below).

![Wake-up from sleep at tt](wakeup_tt.png)

EN must fall only between bursts. With EN falling between two rising edges of a burst (`make en-midburst`, tt, extracted stage and sink), the sink stops and the next edge lifts VLO by 288 mV to 3.59 V. The sleep path then takes 57.3 us to bring VLO back below 3.465 V, and VLO rests at 3.451 V.

![EN falling mid-burst at tt](en_midburst.png)

## Results

The figures below are from one clean clone at commit afb2c92 on 2026-12-23: the whole regulator's from `signoff run --release signoff/hoisink.toml`, and the drawn core's from `signoff run --release signoff/hoisink_core.toml`. "Extracted core" means the C-only extraction of the drawn stage and sink with the schematic of the bias block, OTA, divider and decap and estimated wire loads at the top level. doc/results.md holds the full tables.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| static VLO, zero load | 3.22 to 3.38 V | 3.300 V | 3.303 V | 3.297 V | extracted core |
| static VLO, 4 mA sink | 3.22 to 3.38 V | 3.304 V | 3.306 V | 3.301 V | extracted core |
| settled error through a burst | 80 mV | 4.7 mV | 5.0 mV | 7.1 mV | extracted core |
| overshoot in a burst | 250 mV | 135 mV | 113 mV | 154 mV | extracted core |
| undershoot in a burst | 80 mV | 6.1 mV | 6.2 mV | 11.1 mV | extracted core |
| recovery after each edge | 100 ns | 50.1 ns | 80.3 ns | 25.6 ns | extracted core |
| current pushed out of VLO, DC | 500 uA | 275 uA | 218 uA | 326 uA | extracted core |
| wake-up from EN | 200 ns | 135 ns | 112 ns | 118 ns | extracted core |
| VLO error after a supply ramp | 80 mV | 0.8 mV | 3.0 mV | 2.5 mV | extracted core |
| phase margin at standing | 45 degrees | 68.7 | 69.0 | 69.0 | extracted core |
| phase margin at 8 mA | 45 degrees | 63.5 | 64.5 | 61.8 | extracted core |
| active power, load excluded | 4.5 mW | 1.63 mW | | | extracted core |
| sleep current | 10 uA | 9.28 uA | | | extracted core |
| sleep rest of VLO | 3.300 to 3.465 V | 3.449 V | 3.277 V | 3.613 V | extracted core |
| rise of VLO on one edge, core alone | 250 mV | 153 mV | 156 mV | 137 mV | extracted layout |
| VLO noise, 10 kHz to 10 MHz | none | 306 uVrms | 264 uVrms | 352 uVrms | extracted core |

Every binding row is met at every corner except the sleep rest, which no passive path can meet (see below). The overshoot stays above the 150 mV stretch goal at ff_hot only.

![Loop gain and phase at tt](loop_gain_tt.png)

The loop bench breaks the loop at FB and again at the M4/M5 gates, and reports the smaller margin of the two. The FB break sets it at standing, and at 8 mA at tt and ss_cold. At ff_hot the inner loop through the M4/M5 gates sets the 8 mA margin.

![Static VLO against temperature at tt](static_temp_tt.png)

Static VLO moves by less than 5 mV from -40 to 125 C at the tt process and supplies (`make plot-static-temp`).

## Mismatch

The static rows run 30 mismatch samples at tt with fixed seeds, each sample drawing its own mismatch in every device. VLO stays between 3.280 and 3.313 V at zero load and between 3.283 and 3.316 V at a 4 mA sink, against 3.22 to 3.38 V.

## Noise

The VLO noise from 10 kHz to 10 MHz is 264 to 352 uVrms over the corners, from .noise at the operating point. The OTA's input pair and mirrors give about 63 % of the noise power at tt and the R2 units of the divider about 19 %. The bench lists every device's term and would drop any negative one. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise at high gate drive. The READY pull-down of the standing source's switch is such a device, but its gate sees only VDD, and no negative term appears at any corner. The reference's own noise is not included. doc/noise.md has the breakdown.

## Supply rejection

Ripple on VHI is rejected at VLO by at least 28.9 dB, and ripple on VDD by at least 30.2 dB, from 10 kHz to 10 MHz at the three corners (`make plot-psrr`). The figures are from an AC analysis at the standing point with no load, on the extracted stage and sink with the schematic of the other blocks. Each is the ratio of the supply's ripple to VLO's in dB, and the table gives the least value over the band with its frequency. The sweep has 50 points a decade, so each frequency is within 2.5 %.

| Corner | VHI, least | at | VHI at 10 kHz | VDD, least | at | VDD at 10 kHz |
|---|---|---|---|---|---|---|
| tt | 30.1 dB | 1.45 MHz | 50.6 dB | 41.3 dB | 2.40 MHz | 65.5 dB |
| ss_cold | 30.6 dB | 1.15 MHz | 49.4 dB | 30.2 dB | 2.09 MHz | 51.3 dB |
| ff_hot | 28.9 dB | 1.45 MHz | 50.6 dB | 44.7 dB | 2.51 MHz | 79.3 dB |

![Supply rejection at the three corners](psrr.png)

The rejection of VHI is a weakness of hoisink. It stays near 30 dB from about 100 kHz to 3 MHz at every corner, so 100 mV of ripple on VHI in that band appears as about 3 mV at VLO. Its minimum lies near the loop's crossover at the standing point (about 1.4 MHz at tt). VDD is rejected least at ss_cold, where it falls to 30.2 dB at 2.1 MHz and is only 51.3 dB at 10 kHz. If either supply carries switching ripple between 100 kHz and 3 MHz, filter it before hoisink.

A transient run at the frequency of each minimum, with a sine of 2 or 10 mV on the supply and outside the make target, agrees with the AC figure within 0.05 dB for VHI at tt and ss_cold. For VDD it reads 0.5 dB (tt) and 1.0 dB (ss_cold) less rejection, so take the VDD figures as about 1 dB optimistic. The rejection under load, for example at an 8 mA sink, was not run.

## Long bursts

The specification's load switches in 400 ns bursts. `make long-burst` runs bursts of 0.4, 1 and 2 us of the same four level shifters, with the same 0.5 ns input edges at 5 MHz, starting 2.9 us after EN, on the extracted stage and sink with the schematic of the other blocks. The 0.4 us run gives exactly the figures of the burst bench. Overshoot and undershoot are taken against VLO just before the burst, and the settled error is the largest distance from 3.300 V 10 ns before each rising edge. The drift is the change of VLO from 10 ns before the first rising edge to 10 ns before the last.

| Corner | Burst | Overshoot | Undershoot | Settled error | Drift |
|---|---|---|---|---|---|
| tt | 0.4 us | 135 mV | 6.1 mV | 4.7 mV | -5.6 mV |
| tt | 1 us | 135 mV | 10.5 mV | 9.8 mV | -10.7 mV |
| tt | 2 us | 135 mV | 14.9 mV | 14.8 mV | -15.7 mV |
| ss_cold | 0.4 us | 113 mV | 6.2 mV | 5.0 mV | -4.9 mV |
| ss_cold | 1 us | 113 mV | 12.4 mV | 6.9 mV | -11.9 mV |
| ss_cold | 2 us | 113 mV | 19.1 mV | 14.4 mV | -19.4 mV |
| ff_hot | 0.4 us | 154 mV | 11.1 mV | 7.1 mV | -4.0 mV |
| ff_hot | 1 us | 154 mV | 13.6 mV | 9.8 mV | -6.8 mV |
| ff_hot | 2 us | 154 mV | 15.8 mV | 12.3 mV | -9.2 mV |

![VLO through bursts of 0.4, 1 and 2 us](long_burst.png)

The first edges of a burst give its peak overshoot at every length, and the recovery after each edge (50.1 ns at tt, 80.3 ns at ss_cold and 25.6 ns at ff_hot) does not grow with the length. VLO does sag through a long burst, by about 9 mV per microsecond at ss_cold, 6 at tt and 3 at ff_hot. At 0.9 us after a 2 us burst, VLO is still 4 to 14 mV below its level before the first rising edge. At ss_cold the 19.4 mV of sag over 2 us nearly fills the 20 mV band in which recovery is judged. Bursts longer than 2 us were not run, and with slow silicon in the cold you should expect VLO to leave that band between their edges. The settled error after 2 us (14.4 mV) is still well inside the specification's 80 mV.

## VHI after VDD and EN

`make vhi-late` applies VDD from the start, raises EN at 100 ns and ramps VHI from 0 V to the corner's level in 10 us from 5.1 us, with no load, on the extracted stage and sink with the schematic of the other blocks. The settling time runs from VHI reaching 4.75 V until VLO stays within 20 mV of its level at the end of the run, 20 us after the ramp. At ss_cold VHI reaches 4.75 V only at the end of its ramp.

| Corner | VHI after the ramp | Settling after VHI reaches 4.75 V | VHI when VLO has settled | Peak of VLO | Above 3.465 V |
|---|---|---|---|---|---|
| tt | 5.00 V | 0.34 us | 4.92 V | 3.305 V | never |
| ss_cold | 4.75 V | 2.18 us | 4.75 V | 3.338 V | never |
| ff_hot | 5.25 V | 1.33 us | 5.25 V | 3.326 V | never |

![VLO as VHI rises after VDD and EN](vhi_late.png)

VLO never rises above 3.465 V. While VHI ramps, VLO lags it by about 1.5 V at tt. The rising VLO charges the G2 hold through M1 and fires the sink as a load edge would, so only about half of the standing current charges the decap, although the OTA holds OUT near 0.1 V. VLO reaches its target only as VHI stops rising. It then peaks 35 mV above its final level at ss_cold and 29 mV at ff_hot, and takes up to 2.2 us to settle. If VHI can come up after EN in your system, allow about 2.5 us after VHI reaches 4.75 V before the first burst. Only this ramp, 0.5 V/us at tt, was run.

## Model

The Python model in model/ predicts the static error, the overshoot and undershoot of one load edge and the VLO noise from block runs at the same corner (the OTA's gain, offset, GBW and noise, the divider, the local path's and M1's currents against the source-gate voltage of M2, the mirror and PNP turn-on, the standing current and the load's edge). It integrates G2 through the edge, because M1 charges the hold capacitance during the plateau. doc/model.md gives its equations. The model bench runs it and the transistor benches at each corner. The figures are from the model bench of the release run above (transistors: extracted core):

| Figure | tt, model / transistors | ss_cold, model / transistors | ff_hot, model / transistors |
|---|---|---|---|
| overshoot | 124.7 / 135.3 mV | 106.0 / 113.4 mV | 134.9 / 154.2 mV |
| undershoot | 2.8 / 6.1 mV | 5.9 / 6.2 mV | 2.0 / 11.1 mV |
| static error, zero load | +0.8 / +0.4 mV | +2.3 / +2.9 mV | -1.3 / -2.9 mV |
| static error, 4 mA | +3.5 / +3.8 mV | +5.4 / +6.3 mV | +1.5 / +0.6 mV |
| noise, 10 kHz to 10 MHz | 306 / 306 uVrms | 276 / 264 uVrms | 340 / 352 uVrms |

The model's overshoot lies within 19.3 mV of the transistors' at every corner, against the 25 mV of the agreement row, and reads low at all three. It came within 6 mV before R4 was raised and the PNP array cut (doc/model.md). It reads the undershoot 3 to 9 mV low at tt and ff_hot. On the core alone with GATE held (`make model-core`, tt, extracted), it gives 158.0 mV with G2 free and 117.7 mV with G2 clamped, against 153.4 and 125.6 mV.

The yield bench runs three mismatch samples at tt, each with 12 OTA and 24 divider instances in one deck. The OTA's offset sigma reads 3.3 to 3.8 mV and the divider ratio's 386 to 476 ppm, which the model turns into a VLO sigma of 9.7 to 11.4 mV. Against the window of 3.22 to 3.38 V that is a static yield of 100 %, a stretch figure with only three samples behind it.

## Corner crossings

Beyond the three signed-off corners, `make crossings` runs the block benches, the core bench, the static, loop and wake-up benches and the burst at seven crossings of process, supply, temperature and passives, on the extracted core (doc/crossings.md). The bias block, the OTA and the divider work at every crossing, and every static, stability, overshoot, undershoot and recovery row is met. The recovery is longest at ss, 125 C and low supplies (89.8 ns), and the core alone rises most on one edge at ss, -40 C with low passives (186.9 mV). One row is missed:

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss, 125 C, 1.71 V, 5.25 V, res and cap high | wake-up from EN | 214.4 ns | 200 ns |

With VHI high the sleep path rests VLO at 3.62 V, and slow silicon at 125 C gives the loop its least gain at the standing point, so VLO takes longest to settle after EN. With mismatch it took 196 to 222 ns in ten samples on the schematic. If your application wakes hoisink from sleep with slow silicon hot and VHI near 5.25 V, allow about 230 ns before the first burst.

## Layout

The stage and the sink are drawn by layout/hoisink_core.py (gdstk, `make layout`) and pass Magic's full DRC, the kit's KLayout deck and LVS in `signoff run signoff/hoisink_core.toml`. The sink is 56.7 x 51.1 um and the stage 174.2 x 122.5 um, most of it the 26 pF G2 hold. M4 sits at the centre of a 3 x 3 array of the mirror's unit devices with a dummy at each end of every row, so the 1:8 ratio shares one centroid. The 20 PNPs are the kit's own cell, placed at a pitch of 6.44 um so that their collector rings merge. doc/stage_sink.md describes both cells.

![hoisink_sink layout](layout_sink.png)

![hoisink_stage layout](layout_stage.png)

## Design choices

| Choice | Reason |
|---|---|
| Substrate PNP array fired by a 1:8 NMOS mirror | The PNPs sink tens of milliamps from a small base current, with their collector in the substrate, as in the high-voltage current-sinking regulator of the reference paper (Section III). |
| Standing source of 5.7 kOhm res_high_po switched by READY | Its current follows VHI - VLO over a resistor and moves far less over the corners than a beta multiplier's. It stays off until the bias has started, so VLO does not climb before the loop can sink. |
| G2 held by 26 pF | The local path through M2 then lasts the whole 22 ns pulse of the load. A larger hold takes the 8 mA margin of the inner loop at ss and 125 C. |
| A third of the G2 hold capacitance to ENB_INT | Its fall at wake-up moves G2 by about 0.55 V towards its standing level, which M3 alone would need 250 ns to reach. |
| M3 in weak inversion with 420 Ohm of degeneration | Weak inversion gives a large current swing for a small OTA swing. The degeneration halves M3's gm at 8 mA and leaves the standing gm nearly unchanged, which keeps the margin at 8 mA. |
| M1 of 120 um against M2 of 100 um | In the scratch runs of the crossings a wider M1 cut the undershoot at the fast corners, where VLO otherwise creeps back for over 100 ns, and raised the 8 mA margin. M2 still carries more than M1 at standing (28.5 against 20.6 uA at tt), because its drain sits about 1.4 V lower. A smaller M1 or a filter between M1 and G2 holds G2 better during an edge, but each cost the 8 mA margin or the recovery (doc/attempts/overshoot_stretch_1.md to _3.md). |
| R4 of about 1.1 kOhm | The PNPs turn on once M5 carries about 0.6 mA, so the sink has gain at the small excess currents late in a recovery at ss and 125 C. A larger R4 lets the base hold the sink on after an edge at fast corners, and the undershoot then passes 20 mV. |
| 20 PNPs | Enough for a 10 mA DC sink at ss_cold, with less base charge than 32 devices, which gives back the inner loop's 8 mA margin at ss and 125 C that the larger R4 and hold take. |
| M4 and M5 at L = 1 um | Drain-induced barrier lowering does not skew the 1:8 ratio across 3 V of drain difference. |
| Rz of 75 kOhm and Cc of 20 pF at the OTA output | Full DC gain for accuracy, a flat mid-band gain above 100 kHz, and a crossover near 1.5 MHz at standing. |
| OUT clamp and Cc clamp from replicas of M3 | The OTA stores little error during an edge, Cc cannot wind down during a long low error, and Cc starts near its level at power-up. |
| Feed-forward capacitor of 0.1 pF across R1 | A larger one raised the loop gain at 10 to 20 MHz and cost the margin at 8 mA. |
| Sleep ratio 0.690 | It rests VLO inside the window at tt and 23 mV below target at ss_cold, which keeps wake-up short. |
| OUT preset in sleep from a replica fed by about 1 uA from VHI | OUT leaves sleep near M3's standing gate voltage, so the OTA need not slew at wake-up. The feed follows VHI and the resistor corner as M3's standing current does, and the replica's area keeps the mismatch sigma of the preset near 7 mV, because Cc takes microseconds to remove a preset error. |
| MIM top plates joined by a cross of met4 | A full met4 plate over each unit is extracted as 0.85 pF of false load on G2. |

## Out of reach: the sleep rest

In sleep the passive path rests VLO at a fixed share k of VHI, because R1, R2 and R3 are one resistor type. Over VHI from 4.75 to 5.25 V the window of 3.300 to 3.465 V would need k of at least 0.695 and at most 0.660 at once, so no ratio meets it at both ends. Three attempts (k = 0.690, 0.695 and 0.660) confirmed this (doc/attempts/sleep_rest_1.md to _3.md). hoisink uses k = 0.690, which rests VLO at 3.449 V at 5.0 V, 3.277 V at 4.75 V and 3.612 V at 5.25 V. The loop pulls VLO back to 3.30 V within the wake-up time from either end. An active clamp in sleep would meet the window, but the specification asks that the passive path rest VLO.

## What is not built

The 150 mV overshoot stretch is missed (154 mV at ff_hot). Three recorded attempts, made before the stage and sink were resized, found no change that kept the 8 mA margin and the recovery. The wake-up at one corner crossing (ss, 125 C, VHI 5.25 V) misses by about 15 ns, after three recorded attempts (doc/attempts/wakeup_ss_hot_high_1.md to _3.md). hoisink has no synthesised logic, because EN is buffered by transistor-level inverters, so no logic bench or logic flow applies. The OTA, bias block, divider and decap are not drawn. A higher-voltage variant on the 10.5 V drain-extended devices is later work. signoff/pending lists every open row.
