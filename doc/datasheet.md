# hoisink datasheet

hoisink holds VLO, the floating low rail of high-side level shifters, at 3.30 V from a 5 V supply VHI, and absorbs the charge that the shifters dump into VLO on every rising edge. It only sinks current. A standing source of about 300 uA from VHI keeps VLO charged, and the regulator removes that current and the load's through a 1:8 NMOS mirror that fires 16 substrate PNPs. A 300 pF MIM capacitor holds VLO for the first nanoseconds of an edge, and a wake-up assist brings VLO down from its sleep rest when VHI is high. hoisink is built on the sky130A PDK from hand-written SPICE blocks, and its output stage and sink are drawn, checked and extracted.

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

With EN high, FB, a 4:11 tap of VLO, goes to the OTA's non-inverting input against VREF. The OTA drives M3, whose current flows out of VLO through the diode M1 and sets the gate G2 of M2. M2 feeds the diode M4, and eight M5 units mirror it into the PNP base B. Above about 0.55 mA in M5 the drop across R4 turns on the PNPs, whose collectors are the substrate. Every path of the regulator takes current out of VLO, and only the standing source and the sleep path lift it.

Two paths act on a load edge. G2 is held by 26 pF, so a fast rise of VLO raises the source-gate voltage of M2 directly and fires the mirror within a few nanoseconds. The OTA then sets the DC level. Its output carries a series Rz and Cc to VSS for full DC gain and a flat mid-band gain, and with M3's source degeneration the loop crossover moves only from about 1.4 MHz at standing to about 8 MHz at an 8 mA sink (tt).

The load is not part of the IP. The testbench fixture is four pulse-triggered level shifters in g5v0d10v5 devices, fed through a wire RC, which together draw about 8.5 mA for 2 ns and then 4.1 mA for 21 ns into VLO on each rising edge at tt (doc/load.md). They switch at 5 MHz in 400 ns bursts.

![VLO current of the four level shifters at tt](load_current.png)

![VLO through a burst at the three corners](burst_corners.png)

Each rising edge lifts VLO by 106 to 148 mV, and VLO is back within 20 mV of its level before the burst within 25 to 75 ns. The peak comes within the 20 ns plateau, 10 to 25 ns after the edge, once the local path through M2 and the PNPs has caught up with the load.

## Sleep, wake-up and EN timing

With EN low, the bias block stops, M3's switch opens, the standing source opens, and the OTA's output is held at a replica of M3's standing gate voltage. The divider and R3 then rest VLO at 0.693 of VHI, which is 3.464 V at 5.0 V. The sleep current from both supplies is 9.32 uA at tt, where the specification states its 10 uA limit. It is 8.10 uA at ss_cold and 13.1 uA at ff_hot, where VHI at 5.25 V and low-resistance passives raise the current of the sleep path and of the preset's feed (`signoff sim signoff/hoisink.toml sleep`, extracted core). The preset's feed adds about 0.55 uA of this. At ff_hot 2.4 uA comes from VDD, and 1.2 uA of it is leakage of the wake-up assist's devices in sleep (11.96 uA with the assist left out of the netlist, same bench).

In sleep a weak pMOS in the assist pulls G2 to VLO, so that after about 10 us of sleep M1 and M2 carry no current and G2 rests at VLO whatever the junction leakage. Before that G2 is still on its way from its standing level, and a shorter sleep leaves it part of the way (0.48 V below VLO after 0.5 us at ss_cold and 0.16 V after 3 us at ss, 125 C and VHI 5.25 V, benches/wakeup_short.sp in the clean-clone CI run of commit 8e96ed0, every block extracted). When EN rises, the bias starts within about 15 ns, READY closes the standing source, and the fall of ENB_INT kicks G2 down by about 0.55 V through a third of its hold capacitance. That stops short of G2's standing level at every corner, and the assist's floor pull-down takes G2 the rest of the way, with up to 0.44 mA at tt, until a replica of a tenth of M2 reports about a third of M2's standing current. In sleep the OTA's output is held at a replica of M3's standing gate voltage, fed from VHI so that it follows M3's standing current, and whatever error is left in that preset settles through Cc over a few microseconds. Where VHI is high the sleep path rests VLO and G2 well above their targets (3.64 V at 5.25 V), and the loop alone would take over 200 ns at slow, hot silicon to pull them down. There the wake-up assist (doc/assist.md) acts. Its sense string switches on with EN, its window opens once READY is high and about 25 ns have passed since EN, and while a comparator sees VLO more than 49 to 62 mV above 3.30 V it pulls about 100 uA out of G2, so the sink takes VLO down at full strength. VLO comes to rest within about 20 mV of its settled level, and the loop settles the rest. Below about VHI 4.83 V VLO rests under the trip point and the assist does not act. The assist acts neither during a burst nor after a short EN low, which benches/enchatter.sp and the wake-up bench's load edge 200 ns after EN check at every corner.

VLO is within 20 mV of its settled level, judged against VLO 7.8 us after EN, 73.8 ns after EN at tt, 0 ns at ss_cold and 51.2 ns at ff_hot (`signoff run --release signoff/hoisink.toml`, every block extracted). At ss_cold VHI is 4.75 V, VLO rests 11 mV below its settled level, the comparator of the assist does not act, and the floor pull-down brings G2 down without VLO leaving its band. At the seven crossings it takes at most 161.1 ns (ff_cold, `make crossings`). With ten mismatch samples it takes 0 to 146 ns at ss_cold, 49 to 289 ns at ff_hot, 68 to 84 ns at ss_cold_high, 80 to 172 ns at ss_hot_high and 78 to 676 ns at ff_rc_high (`make wakeup-mismatch`, every block extracted), so two samples at ff_hot and one at ff_rc_high miss 200 ns, where VLO lands up to 21 mV below its settled level and creeps back on Cc's slow tail (doc/failures.md). If your application wakes hoisink with fast silicon hot and VHI near 5.25 V, allow 200 ns before the first burst, and note that three of the fifty mismatch samples run so far miss it.

These figures hold after a long sleep, in which G2 has reached VLO. After a sleep of 0.5 to 3 us the wake-up misses 200 ns at two of the conditions run. At ss_cold it takes 209.3 ns after 0.5 us of sleep, 196.1 ns after 1 us and 0 ns after 3 us. At ss, 125 C, VDD 1.71 V and VHI 5.25 V with high passives it takes 215.4, 230.2 and 235.3 ns after 0.5, 1 and 3 us (rows wakeup_short_cold and wakeup_short_hot_high of `signoff run signoff/hoisink.toml`, benches/wakeup_short.sp, clean-clone CI run of commit 8e96ed0, every block extracted). The results page marks them as on the schematic only because the two kit inverters that drive EN in the bench are not extracted. In the failing cases VLO stands 12.8 to 36.6 mV above its settled level when EN rises, below the assist comparator's trip of 49.3 to 62.1 mV at the locked corners, and after EN it goes on rising to a peak 32.6 to 49.9 mV above that level (the same run's printed en_rest_mv and wake_rise_mv). In a hand run of the same deck at ss, 125 C, VHI 5.25 V after 3 us, with every block extracted, the OTA's output stayed up to 0.16 V below its preset from about 25 to 60 ns after EN while its input recovered from the start of its tail current, which held M3 well below its standing current. Both rows are on the pending list. Sleeps between 3 and 10 us were not run. If your application sleeps for less than about 10 us between bursts at slow, hot silicon with VHI near 5.25 V, note that the longest wake-up measured there is 235.3 ns.

![Wake-up from sleep at tt](wakeup_tt.png)

The plot is from an earlier run, named in its title, of the circuit before G2 was held at VLO in sleep, with only the stage and sink extracted. The plot scripts take only runs with the stage and sink extracted and the other blocks from their schematic, so it was not redrawn for the circuit above.

EN must fall only between bursts. With EN falling between two rising edges of a burst (`make en-midburst`, tt, extracted stage and sink), the sink stops and the next edge lifts VLO by 291 mV to 3.59 V. The sleep path then takes 87.0 us to bring VLO back below 3.465 V, and VLO rests at 3.463 V.

![EN falling mid-burst at tt](en_midburst.png)

## Results

The figures below are from `signoff run --release signoff/hoisink.toml` on 2026-12-24, with the circuit of commit 6ebc40f, and the core's row from `signoff run signoff/hoisink_core.toml` on 2026-12-23 at commit f574eb3, whose stage, sink and decap are unchanged since. "Extracted" means the C-only extraction of every drawn block (stage, sink, decap, divider, OTA, bias block and assist), with estimated wire loads between the blocks at the top level, which is not drawn yet. doc/results.md holds the full tables.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| static VLO, zero load | 3.22 to 3.38 V | 3.300 V | 3.302 V | 3.297 V | extracted |
| static VLO, 4 mA sink | 3.22 to 3.38 V | 3.304 V | 3.306 V | 3.300 V | extracted |
| settled error through a burst | 80 mV | 6.3 mV | 3.7 mV | 7.7 mV | extracted |
| overshoot in a burst | 250 mV | 131.0 mV | 111.6 mV | 149.7 mV | extracted |
| undershoot in a burst | 80 mV | 8.1 mV | 7.9 mV | 8.0 mV | extracted |
| recovery after each edge | 100 ns | 60.7 ns | 87.4 ns | 27.5 ns | extracted |
| current pushed out of VLO, DC | 500 uA | 266 uA | 209 uA | 317 uA | extracted |
| wake-up from EN, long sleep | 200 ns | 73.8 ns | 0 ns | 51.2 ns | extracted |
| VLO error after a supply ramp | 80 mV | 0.5 mV | 2.1 mV | 2.6 mV | extracted |
| phase margin at standing | 45 degrees | 66.3 | 66.6 | 66.7 | extracted |
| phase margin at 8 mA | 45 degrees | 57.1 | 58.5 | 59.3 | extracted |
| active power, load excluded | 4.5 mW | 2.01 mW | | | extracted |
| sleep current | 10 uA | 9.32 uA | | | extracted |
| sleep rest of VLO | 3.300 to 3.465 V | 3.464 V | 3.291 V | 3.636 V | extracted |
| rise of VLO on one edge, core alone | 250 mV | 143 mV | 146 mV | 128 mV | extracted stage, sink and decap |
| model against transistors, overshoot | 25 mV | 1.9 mV | 0.7 mV | 0.4 mV | model and extracted |
| VLO noise, 10 kHz to 10 MHz | none | 305 uVrms | 262 uVrms | 351 uVrms | extracted |
| least rejection of VHI, 10 kHz to 10 MHz | none | 29.3 dB | 29.7 dB | 28.2 dB | extracted |
| least rejection of VDD, 10 kHz to 10 MHz | none | 38.1 dB | 29.4 dB | 40.2 dB | extracted |

Every binding row is met at every corner except the sleep rest, which no passive path can meet (see below), and the wake-up after a sleep of 0.5 to 3 us (see Sleep, wake-up and EN timing). The overshoot meets the 150 mV stretch goal at every corner. At ss_cold VHI is 4.75 V, VLO rests within 20 mV of its settled level in sleep, and the wake-up row reads 0 ns. The wake-up from the long-sleep state (benches/wakeup_sleep.sp, EN through two kit inverters, the supplies through 0.5 Ohm and the load fixture attached) reads 0 ns at ss_cold with gmin lowered to 1e-14 S, at tt with both supplies at their low end and gmin at 1e-15 S, and with G2 started at VLO at both. The assist's own rows (doc/assist.md) are met at every corner: its trip point lies 49.3 to 62.1 mV above 3.30 V, its window closes 72 to 117 ns after EN, and it is never on during a burst, after a short EN low or at a load edge 200 ns after EN.

![Loop gain and phase at tt](loop_gain_tt.png)

The loop bench breaks the loop at FB and again at the M4/M5 gates, and reports the smaller margin of the two. The FB break sets it at standing, and at 8 mA at tt and ss_cold. At ff_hot the inner loop through the M4/M5 gates sets the 8 mA margin.

![Static VLO against temperature at tt](static_temp_tt.png)

Static VLO moves by less than 5 mV from -40 to 125 C at the tt process and supplies (`make plot-static-temp`).

## Mismatch

The static rows run 30 mismatch samples at tt with fixed seeds, each sample drawing its own mismatch in every device. VLO stays between 3.280 and 3.315 V at zero load and between 3.283 and 3.318 V at a 4 mA sink, against 3.22 to 3.38 V, so the nearest sample is 60 mV inside the window.

The static budget allows the OTA 22 mV at VLO in 3 sigma. The OTA measures more: the yield bench reads its input offset sigma at 3.3 to 3.8 mV, which is 27 to 31 mV at VLO in 3 sigma. That takes 9 mV of the budget's reserve, and the divider, whose ratio sigma reads 335 to 419 ppm (about 4.1 mV at VLO in 3 sigma against its 15 mV share), gives back 11 mV. The static rows above include both.

The wake-up was run with ten mismatch samples at ss_cold, ff_hot and the three slowest crossings (`make wakeup-mismatch`, every block extracted). Three of the fifty samples miss 200 ns: 205.6 and 289.3 ns at ff_hot and 675.5 ns at ff_rc_high, where VLO lands 15 to 21 mV below its settled level after the pull-down and creeps back on Cc's slow tail. doc/crossings.md gives every range. The assist's trip point spread under mismatch was not measured again after its tail was doubled.

## Noise

The VLO noise from 10 kHz to 10 MHz is 264 to 352 uVrms over the corners, from .noise at the operating point. The OTA's input pair and mirrors give about 63 % of the noise power at tt and the R2 units of the divider about 19 %. The bench lists every device's term and would drop any negative one. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise at high gate drive. The READY pull-down of the standing source's switch is such a device, but its gate sees only VDD, and no negative term appears at any corner. The reference's own noise is not included. doc/noise.md has the breakdown.

## Supply rejection

Ripple on VHI is rejected at VLO by at least 28.7 dB, and ripple on VDD by at least 30.2 dB, from 10 kHz to 10 MHz at the three corners (`make plot-psrr`). The figures are from an AC analysis at the standing point with no load, on the extracted stage and sink with the schematic of the other blocks. Each is the ratio of the supply's ripple to VLO's in dB, and the table gives the least value over the band with its frequency. The sweep has 50 points a decade, so each frequency is within 2.5 %.

| Corner | VHI, least | at | VHI at 10 kHz | VDD, least | at | VDD at 10 kHz |
|---|---|---|---|---|---|---|
| tt | 29.8 dB | 1.45 MHz | 50.3 dB | 41.3 dB | 2.40 MHz | 65.5 dB |
| ss_cold | 30.3 dB | 1.15 MHz | 49.1 dB | 30.2 dB | 2.09 MHz | 51.3 dB |
| ff_hot | 28.7 dB | 1.45 MHz | 50.4 dB | 44.7 dB | 2.51 MHz | 79.4 dB |

![Supply rejection at the three corners](psrr.png)

The rejection of VHI is a weakness of hoisink. It stays near 30 dB from about 100 kHz to 3 MHz at every corner, so 100 mV of ripple on VHI in that band appears as about 3 mV at VLO. Its minimum lies near the loop's crossover at the standing point (about 1.4 MHz at tt). VDD is rejected least at ss_cold, where it falls to 30.2 dB at 2.1 MHz and is only 51.3 dB at 10 kHz. If either supply carries switching ripple between 100 kHz and 3 MHz, filter it before hoisink.

A transient run at the frequency of each minimum, with a sine of 2 or 10 mV on the supply and outside the make target, made before R4 and the PNP array were last changed, agrees with the AC figure within 0.05 dB for VHI at tt and ss_cold. For VDD it reads 0.5 dB (tt) and 1.0 dB (ss_cold) less rejection, so take the VDD figures as about 1 dB optimistic. The rejection under load, for example at an 8 mA sink, was not run.

## Long bursts

The specification's load switches in 400 ns bursts. `make long-burst` runs bursts of 0.4, 1 and 2 us of the same four level shifters, with the same 0.5 ns input edges at 5 MHz, starting 2.9 us after EN, on the extracted stage and sink with the schematic of the other blocks. The 0.4 us run gives exactly the figures of the burst bench. Overshoot and undershoot are taken against VLO just before the burst, and the settled error is the largest distance from 3.300 V 10 ns before each rising edge. The drift is the change of VLO from 10 ns before the first rising edge to 10 ns before the last.

| Corner | Burst | Overshoot | Undershoot | Settled error | Drift |
|---|---|---|---|---|---|
| tt | 0.4 us | 128 mV | 6.0 mV | 3.6 mV | -5.1 mV |
| tt | 1 us | 128 mV | 10.3 mV | 8.2 mV | -9.7 mV |
| tt | 2 us | 128 mV | 14.5 mV | 12.7 mV | -14.2 mV |
| ss_cold | 0.4 us | 106 mV | 5.7 mV | 4.5 mV | -4.4 mV |
| ss_cold | 1 us | 106 mV | 11.2 mV | 6.2 mV | -10.7 mV |
| ss_cold | 2 us | 106 mV | 17.2 mV | 13.0 mV | -17.4 mV |
| ff_hot | 0.4 us | 148 mV | 15.4 mV | 6.2 mV | -3.8 mV |
| ff_hot | 1 us | 148 mV | 17.1 mV | 8.1 mV | -5.6 mV |
| ff_hot | 2 us | 148 mV | 18.7 mV | 9.7 mV | -7.3 mV |

![VLO through bursts of 0.4, 1 and 2 us](long_burst.png)

The first edges of a burst give its peak overshoot at every length, and the recovery after each edge (41.7 ns at tt, 75.2 ns at ss_cold and 24.7 ns at ff_hot) does not grow with the length. VLO does sag through a long burst, by about 9 mV per microsecond at ss_cold, 7 at tt and 2 at ff_hot. At ss_cold the 17.4 mV of sag over 2 us nearly fills the 20 mV band in which recovery is judged. Bursts longer than 2 us were not run, and with slow silicon in the cold you should expect VLO to leave that band between their edges. The settled error after 2 us (13.0 mV) is still well inside the specification's 80 mV.

## VHI after VDD and EN

`make vhi-late` applies VDD from the start, raises EN at 100 ns and ramps VHI from 0 V to the corner's level in 10 us from 5.1 us, with no load, on the extracted stage and sink with the schematic of the other blocks. The settling time runs from VHI reaching 4.75 V until VLO stays within 20 mV of its level at the end of the run, 20 us after the ramp. At ss_cold VHI reaches 4.75 V only at the end of its ramp.

| Corner | VHI after the ramp | Settling after VHI reaches 4.75 V | VHI when VLO has settled | Peak of VLO | Above 3.465 V |
|---|---|---|---|---|---|
| tt | 5.00 V | 0.34 us | 4.92 V | 3.306 V | never |
| ss_cold | 4.75 V | 2.07 us | 4.75 V | 3.336 V | never |
| ff_hot | 5.25 V | 1.35 us | 5.25 V | 3.326 V | never |

![VLO as VHI rises after VDD and EN](vhi_late.png)

VLO never rises above 3.465 V. While VHI ramps, VLO lags it by about 1.5 V at tt. The rising VLO charges the G2 hold through M1 and fires the sink as a load edge would, so only about half of the standing current charges the decap, although the OTA holds OUT near 0.1 V. VLO reaches its target only as VHI stops rising. It then peaks 33 mV above its final level at ss_cold and 29 mV at ff_hot, and takes up to 2.1 us to settle. If VHI can come up after EN in your system, allow about 2.5 us after VHI reaches 4.75 V before the first burst. Only this ramp, 0.5 V/us at tt, was run.

## Model

The Python model in model/ predicts the static error, the overshoot and undershoot of one load edge and the VLO noise from block runs at the same corner: the OTA's gain, offset, GBW, output current and noise with the bias block's own current, the divider, the local path's and M1's currents against the source-gate voltage of M2, the sink's drive and base dynamics from a pulse of the load's shape, the standing current and the load's edge at three levels of VLO. It integrates G2 through the edge, because M1 charges the hold capacitance during the plateau. doc/model.md gives its equations. The model bench runs it and the transistor benches at each corner. The figures are from the model bench of the release run above (transistors: extracted core):

| Figure | tt, model / transistors | ss_cold, model / transistors | ff_hot, model / transistors |
|---|---|---|---|
| overshoot | 126.5 / 127.7 mV | 106.1 / 106.0 mV | 148.3 / 147.5 mV |
| undershoot | 6.5 / 6.0 mV | 4.7 / 5.7 mV | 14.1 / 15.4 mV |
| static error, zero load | +0.8 / +0.7 mV | +2.6 / +2.7 mV | -2.4 / -2.7 mV |
| static error, 4 mA | +3.4 / +3.6 mV | +5.3 / +6.1 mV | +0.6 / +0.3 mV |
| noise, 10 kHz to 10 MHz | 316 / 305 uVrms | 271 / 263 uVrms | 366 / 352 uVrms |

The model's overshoot lies within 1.1 mV of the transistors' at every corner and within 2.2 mV at the seven crossings (doc/model.md), against the 25 mV of the agreement row. Its undershoot is within 1.3 mV at the corners and 3.4 mV at the crossings, slightly low at most of them. An earlier model, with the sink as one lag behind a static curve and the OTA on an ideal bias, read the overshoot 7 to 19 mV low.

The yield bench runs three mismatch samples at tt, each with 12 OTA and 24 divider instances in one deck. The OTA's offset sigma reads 3.3 to 3.8 mV and the divider ratio's 335 to 419 ppm, which the model turns into a VLO sigma of 9.8 to 10.9 mV. Against the window of 3.22 to 3.38 V that is a static yield of 100 %, a stretch figure with only three samples behind it.

## Corner crossings

Beyond the three signed-off corners, `make crossings` runs the block benches, the core bench, the static, loop, wake-up, sink-only, EN-chatter and model benches and the burst at seven crossings of process, supply, temperature and passives, with every block extracted (doc/crossings.md). Two gating rows are missed there, and signoff/pending lists them. The recovery after an edge at ss_hot takes 118.2 ns against 100 ns, most of it lost to the drawn OTA's bandwidth (82.2 ns with the OTA's schematic), and the OTA's unity-gain frequency reads 46.2 to 49.1 MHz at the hot crossings against its 60 MHz budget. The overshoot misses the 150 mV stretch goal at ff_cold (156.6 mV) and meets the 250 mV row everywhere. The thinnest other margins are the 8 mA phase margin at ff_cold (51.6 degrees against 45), the undershoot at ff_cold (18.2 mV, near the 20 mV band beyond which the recovery lengthens) and sink_only at ff_cold (383 uA against 500 uA). The wake-up takes at most 161.1 ns at the crossings (ff_cold).

## Layout

Every block is drawn by a gdstk script in layout/ (`make layout`) and passes Magic's full DRC, the kit's KLayout deck and LVS in the sign-off of its configuration. The cells are the stage (174.2 x 122.5 um, most of it the 26 pF G2 hold), the sink (50.2 x 51.1 um), the decap (478.4 x 402.4 um), the divider (139.4 x 127.7 um), the OTA (119.5 x 430.9 um, its height set by the ten 425 um preset resistors), the bias block (62.6 x 91.9 um) and the assist (95.2 x 148.5 um). The top level that joins them into one macro is not drawn yet, so no macro size, pin placement or LEF view is given. The figures of this datasheet simulate every block from its extraction, with estimated wire loads between the blocks. doc/layout.md gives the placement and matching of each cell, the resistance of its supply straps (at most 0.736 Ohm from any supply port to its devices) and what each extraction changes against its schematic. doc/stage_sink.md describes the core.

![hoisink_sink layout](layout_sink.png)

![hoisink_stage layout](layout_stage.png)

![hoisink_decap layout](layout_decap.png)

![hoisink_divider layout](layout_divider.png)

![hoisink_ota layout](layout_ota.png)

![hoisink_bias layout](layout_bias.png)

![hoisink_assist layout](layout_assist.png)

## Design choices

| Choice | Reason |
|---|---|
| Substrate PNP array fired by a 1:8 NMOS mirror | The PNPs sink tens of milliamps from a small base current, with their collector in the substrate, as in the high-voltage current-sinking regulator of the reference paper (Section III). |
| Standing source of 5.5 kOhm res_high_po switched by READY | Its current follows VHI - VLO over a resistor and moves far less over the corners than a beta multiplier's. It stays off until the bias has started, so VLO does not climb before the loop can sink. |
| G2 held by 26 pF | The local path through M2 then lasts the whole 22 ns pulse of the load. A larger hold takes the 8 mA margin of the inner loop at ss and 125 C. |
| A third of the G2 hold capacitance to ENB_INT | Its fall at wake-up moves G2 from VLO by about 0.55 V towards its standing level, which M3 alone would need 250 ns to reach. The kick stops short of the standing level even where M1's threshold is lowest, so it never leaves M2 above its standing current. |
| G2 held at VLO in sleep, and a floor on M2's current after EN | Without a hold, G2 slept where M1's subthreshold current met the junction leakage, or in ngspice the gmin, and the fixed kick left it too high after a long sleep (223 to 338 ns of wake-up, doc/failures.md). A keeper current below VLO would be multiplied by the mirror into the sink and lower the sleep rest, so G2 sleeps at VLO, where it draws nothing. No fixed kick matches M1's threshold over the corners, so the last part of the way is pulled against a replica of M2, which tracks it. |
| M3 in weak inversion with 420 Ohm of degeneration | Weak inversion gives a large current swing for a small OTA swing. The degeneration halves M3's gm at 8 mA and leaves the standing gm nearly unchanged, which keeps the margin at 8 mA. |
| M1 of 120 um against M2 of 100 um | In the scratch runs of the crossings a wider M1 cut the undershoot at the fast corners, where VLO otherwise creeps back for over 100 ns, and raised the 8 mA margin. M2 still carries more than M1 at standing (28.5 against 20.6 uA at tt), because its drain sits about 1.4 V lower. A smaller M1 or a filter between M1 and G2 holds G2 better during an edge, but each cost the 8 mA margin or the recovery (doc/attempts/overshoot_stretch_1.md to _3.md). |
| R4 of about 1.3 kOhm | The PNPs turn on once M5 carries about 0.55 mA, so VLO rises less before the local path sinks the 4 mA plateau, which keeps the overshoot under 150 mV at the fast corners, and the sink has gain at the small excess currents late in a recovery at ss and 125 C. At about 1.4 kOhm the base held the sink on after an edge at ff_hot, and the undershoot rose to 27 mV (doc/attempts/overshoot_stretch_5.md). |
| 16 PNPs | Enough for a 10 mA DC sink at ss_cold. Their smaller base charge empties soon after an edge with the longer R4, which keeps the undershoot at the fast corners and gives back the inner loop's 8 mA margin at ss and 125 C. |
| M4 and M5 at L = 1 um | Drain-induced barrier lowering does not skew the 1:8 ratio across 3 V of drain difference. |
| Rz of 75 kOhm and Cc of 20 pF at the OTA output | Full DC gain for accuracy, a flat mid-band gain above 100 kHz, and a crossover near 1.5 MHz at standing. |
| OUT clamp and Cc clamp from replicas of M3 | The OTA stores little error during an edge, Cc cannot wind down during a long low error, and Cc starts near its level at power-up. |
| Feed-forward capacitor of 0.1 pF across R1 | A larger one raised the loop gain at 10 to 20 MHz and cost the margin at 8 mA. |
| Sleep ratio 0.693 | It rests VLO inside the window at tt and only about 10 mV below target at VHI 4.75 V, where only the standing source can lift VLO after EN. At VHI 5.25 V the assist removes the higher rest. |
| OUT preset in sleep from a replica fed by about 1 uA from VHI | OUT leaves sleep near M3's standing gate voltage, so the OTA need not slew at wake-up. The feed follows VHI and the resistor corner as M3's standing current does, and the replica's area keeps the mismatch sigma of the preset near 7 mV, because Cc takes microseconds to remove a preset error. |
| MIM top plates joined by a cross of met4 | A full met4 plate over each unit is extracted as 0.85 pF of false load on G2. |
| Wake-up assist on G2, armed from EN and ended by a timeout | At VHI 5.25 V VLO and G2 sleep about 330 mV above their targets, and the loop moves G2 only through M3 in proportion to the error, so the last 100 mV settled at the standing bandwidth (214 ns at ss, 125 C). More standing current or OTA gain would cost sink_only or the 8 mA margin. A pull-down of about 100 uA on G2, in a window that opens once READY is high and about 25 ns after EN, brings G2 down, and the sink follows at full strength (doc/assist.md). Armed by READY alone, on the extraction it started late and the wake-up took up to 276 ns (doc/failures.md). |
| Assist sense from its own string of VLO, on from EN | The OTA's input pair kicks FB about 130 mV low when the bias starts, which would blind a comparator on FB for 30 ns. The string switches on with EN, so FBA has settled when the window opens, and draws 20 uA while awake. Its feed-forward is split between a MIM from the top of the string, matched to FBA's capacitance so that FBA does not overshoot at switch-on, and a MIM from VLO that makes FBA lead a falling VLO. |

## Out of reach: the sleep rest

In sleep the passive path rests VLO at a fixed share k of VHI, because R1, R2 and R3 are one resistor type. Over VHI from 4.75 to 5.25 V the window of 3.300 to 3.465 V would need k of at least 0.695 and at most 0.660 at once, so no ratio meets it at both ends. Three attempts (k = 0.690, 0.695 and 0.660) confirmed this (doc/attempts/sleep_rest_1.md to _3.md). hoisink uses k = 0.693, which rests VLO at 3.464 V at 5.0 V, 3.291 V at 4.75 V and 3.636 V at 5.25 V (ff_hot). The share was 0.690 until the wake-up assist was added. The higher share brings the low end 14 mV closer to the window and takes the high end 16 mV further out, because at VHI 4.75 V only the loop lifts VLO after EN, while at 5.25 V the assist removes the higher rest. The loop pulls VLO back to 3.30 V within the wake-up time from either end. An active clamp in sleep would meet the window, but the specification asks that the passive path rest VLO.

## What is not built

The top level that joins the seven drawn blocks into one macro is not drawn, so the wires between the blocks are estimated loads. hoisink has no synthesised logic, because EN is buffered by transistor-level inverters, so no logic bench or logic flow applies. A higher-voltage variant on the 10.5 V drain-extended devices is later work. signoff/pending lists every open row.
