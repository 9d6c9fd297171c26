Design review
=============

The plan of hoisink was reviewed before design by readers who had no part in it, and a second reading of the plan and the specification added three cases. A review of the drawn core and the model added rows 15 to 19. Row 20 is the resizing of the stage and sink after the corner crossings, and a review of that change by a reader who had no part in it added rows 21 and 22. A second such review, of a change to the wake-up, added row 23. Rows 24 and 25 are the third table of design-review.md on the margins at every operating point, and rows 26 to 28 the same table's findings on the layout of the whole regulator. Row 29 came from a wake-up bench that starts from the long-sleep state. This table keeps each finding, the fix taken, and the bench or run that covers it. Results are from ``signoff run`` of every configuration at tt, ss_cold and ff_hot, with every cell extracted since rows 26 to 28 (see doc/results.md for the runs).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the standing point the OTA's output pole and the 300 pF at VLO form two integrators at crossover, with about 21 degrees of margin at standing and none at 8 mA.
     - blocks the design
     - Series Rz and Cc from OUT to VSS give full DC gain and a flat mid-band gain. Rz is 75 kOhm and Cc 20 pF, so the zero sits near 100 kHz and the loop crosses near 1.5 MHz at standing and 11 MHz at 8 mA. M3's source degeneration narrows the rise of loop gain with load.
     - loop bench, phase_margin_standing (68.8 degrees or more) and phase_margin_8ma (63.2 degrees or more) at every corner
   * - 2
     - The inner loop through G2, M2, M5 and the PNPs at ff_hot with an 8 mA sink is not seen by a loop broken only at FB.
     - misses a row in substance
     - The loop bench also breaks at the M4/M5 gates and prints the smaller margin of the two breaks. The local path gives about 4 mA at 150 mV above target at ss_cold and the full capacity comes through M3.
     - loop bench, both breaks, standing and 8 mA, every corner
   * - 3
     - The OTA stores about 2.7 V ns of error on each edge at ss_cold and keeps M3 above its standing current afterwards.
     - misses recovery
     - OUT is clamped near 1 mA of M3 current by a replica with M3's degeneration, and Cc is clamped from below by a second replica.
     - burst bench, recovery (24.7 to 75.2 ns)
   * - 4
     - The PNP array's stored charge, a base emptied through a kilohm and the OTA's return give 71 to 132 mV of undershoot.
     - misses undershoot
     - R4 was first about 580 Ohm, so the PNPs turned on only above 1.2 mA in M5. Since row 20 it was about 1.1 kOhm, and it is now about 1.3 kOhm with 16 PNPs for the 150 mV overshoot. A wider M1 and the smaller array keep the undershoot low at the fast corners although the base empties more slowly.
     - burst bench, undershoot (11.1 mV or less at the corners, 14.4 mV or less at the crossings)
   * - 5
     - At ss_cold the standing source lifts VLO at only 0.55 mV/ns after an undershoot, so recovery needs 30 mV of undershoot or less.
     - misses recovery
     - Recovery is judged at ss_cold with the weakest standing source and the largest decap.
     - burst bench at ss_cold, recovery
   * - 6
     - From sleep at ss_cold, with OUT starting at VSS, VLO came within 20 mV only after about 250 ns.
     - misses wakeup
     - In sleep OUT is held at a replica of M3's standing gate voltage and the sleep ratio is 0.690. A third of the G2 hold capacitance returns to ENB_INT, so G2 is kicked near its standing level at wake-up.
     - wakeup bench, wakeup (112.3 to 135.0 ns at the corners, reference 7.8 us after EN)
   * - 7
     - At ff_hot a standing source switched by EN lifts VLO for 100 ns before the loop can sink.
     - weakens margin
     - The standing source is switched by READY, which rises once the bias current has started.
     - wakeup bench at ff_hot
   * - 8
     - EN falling in the middle of a burst leaves no sink, each remaining edge adds about 320 mV, and the sleep path takes tens of microseconds to return.
     - weakens margin, no row
     - EN must fall only between bursts, as the datasheet states. ``make en-midburst`` runs the case.
     - make en-midburst, result in doc/datasheet.md
   * - 9
     - push_ua measured at the pin during a burst is blind, because the internal decap absorbs any push.
     - bench fault
     - The sinkonly bench holds VLO through 10 Ohm and ramps it slowly across 3.22 to 3.38 V.
     - sinkonly bench, sink_only (326 uA or less)
   * - 10
     - The decap is 265 pF at ff_hot and 337 pF at ss_cold, so the charge budgets differ.
     - weakens margin
     - Every bench runs at both corners with their capacitor corners.
     - burst bench at ss_cold and ff_hot
   * - 11
     - No passive sleep ratio meets the rest window over the whole VHI range.
     - misses sleep_rest at ss_cold and ff_hot
     - k = 0.690 meets the window at tt and keeps the ss_cold rest 23 mV below target. The row stays binding and pending, with three attempts recorded.
     - sleep bench, sleep_rest, doc/attempts/sleep_rest_1.md to _3.md
   * - 12
     - In sleep the OTA holds M3's gate at its standing level, and with no enable in the stage the sink keeps drawing, so VLO collapses towards 1 V.
     - misses sleep_rest and wakeup
     - hoisink_stage has an EN_INT switch in series with M3, and OUT's preset comes from a replica fed with about 1 uA from VHI. G2 is kicked near its standing level at wake-up through the hold capacitance.
     - sleep bench (3.449 V and 9.3 uA at tt), wakeup bench
   * - 13
     - A dead or late bias passes the startup and wakeup rows at ss_cold, because the sleep rest is already within 80 mV and 20 mV of target.
     - bench fault
     - The powerup bench requires READY high after the ramp and the wakeup bench 200 ns after EN, and each then applies a load edge. Either fails unless VLO rises by 250 mV or less.
     - powerup and wakeup benches, every corner
   * - 14
     - A recovery window cut at the next edge reads at most 100 ns, so a slow recovery passes.
     - measurement fault
     - tools/burst_metrics.py ends each window at the next edge, and when VLO is outside 20 mV there it counts on until VLO is back within 20 mV. The last window runs on after the burst.
     - tests/test_burst_metrics.py (40 mV low at 100 ns, back at 160 ns, reads 160 ns)
   * - 15
     - The EN switch is a thin-oxide nfet_01v8 with L = 0.15 um. Placed in M3's thick-oxide tap ring, the ring crosses the edge of HVI, where thin and thick diffusion touch, and drawn wholly under HVI the switch becomes a thick-oxide device below its least length.
     - blocks the layout
     - The switch has its own thin-oxide p-tap ring at least 0.7 um outside HVI, and no ring crosses the HVI edge.
     - Magic and KLayout DRC and LVS of hoisink_stage in signoff/hoisink_core.toml
   * - 16
     - The kit PNP cell is 6.70 um square with its collector ring 0.13 um inside its edge, so cells abutted at their own size leave 0.26 um between rings, under the 0.27 um diffusion spacing.
     - blocks the layout
     - The PNPs (32 at first, 20 since row 20) are placed at a pitch of 6.44 um, where the collector rings merge and the base wells stand exactly 1.27 um apart.
     - Magic and KLayout DRC and LVS (16 PNPs) of hoisink_sink in signoff/hoisink_core.toml
   * - 17
     - A model that takes the local path with G2 held misses the overshoot. During the 4 mA plateau M1 carries about as much as M2 and charges the hold capacitance, so G2 rises 130 to 146 mV per edge in core_edge, and the core with G2 clamped rises 162 mV at tt against 226 mV with G2 free.
     - misses model_agreement
     - The model integrates G2 from M1's current, taken from a block run, and M3's, with C_G2 read from the netlist.
     - model bench, model_agreement at every corner; `make model-core` (core with G2 free and clamped against the model, doc/model.md)
   * - 18
     - A circuit fault planted in a drawn cell (R4 or an M5 unit) no longer matches the layout, so LVS fails first and no figure of the model moves.
     - misses the model fault
     - The circuit fault that moves a model figure is the standing resistor XRST at half its length in the divider, which stays schematic. It doubles the standing current that the model reads.
     - [[fault]] tests/faults/standing_resistor_halved.patch, caught by sink_only (643 uA at ff_hot)
   * - 19
     - The corners load the models without mismatch, so OTA instances in one deck are identical, the offset spread reads zero and a yield computed from it reads 100 % whatever the design.
     - bench fault
     - The yield is its own command bench, yield, whose stretch row has three samples. Each sample loads the mismatch models, runs many OTA and divider instances in one deck and prints the spreads beside the model's yield.
     - yield bench, row static_yield (samples = 3)
   * - 20
     - At the corner crossings the recovery after an edge took 127.7 ns at ss_hot and 100.6 ns at ff_cold, and the core alone rose 261.7 mV on one edge at ss with low passives. At 125 C the weak-inversion stage has the least gm per unit of current and the PNPs stayed off until M5 carried 1.2 mA. At ff_cold the OTA's push left G2 50 mV low after VLO had returned.
     - misses recovery and core_edge at the crossings
     - R4 is about 1.1 kOhm, so the PNPs fire at about 0.6 mA in M5, against the plan's few hundred ohms. M1 is 120 um and M2 100 um, the G2 hold is 26 pF with a third still on ENB_INT, and the sink had 20 PNPs instead of 32 (16 since the overshoot change of doc/attempts/overshoot_stretch_5.md, with R4 at about 1.3 kOhm). The wider M1 offsets the slower release of the base, and the smaller array gives back the 8 mA margin of the inner loop at ss_hot.
     - ``make crossings`` (doc/crossings.md): recovery 69.4 ns or less, core_edge 173.4 mV or less, 8 mA margin 55.0 degrees or more, undershoot 17.4 mV or less since R4 and the PNP array last changed (doc/attempts/overshoot_stretch_5.md); the burst, loop and core_edge rows at the locked corners
   * - 21
     - Wake-up from sleep at ss, 125 C, VDD 1.71 V and VHI 5.25 V with high passives, a corner inside the specification's ranges that neither the locked corners nor the first six crossings held. The sleep path rests VLO at 3.62 V there, and with the least loop gain at standing VLO settles within 20 mV only 262.9 ns after EN (218 ns with the stage and sink before row 20).
     - misses wakeup at a crossing
     - The OTA's sleep preset is fed from VHI through res_high_po, so it follows M3's standing current over VHI and the resistor corner, which took the wake-up there to 214.4 ns and at ff_rc_high to 184.4 ns. A larger OTA Rz, more of the hold on ENB_INT, a G2 standing feed and a smaller Cc each cost another row or did not reach 200 ns (doc/attempts/wakeup_ss_hot_high_1.md to _3.md). The wake-up assist of row 25 mends it.
     - ``make crossings``, row wakeup at ss_hot_high (doc/crossings.md); ``make wakeup-mismatch``
   * - 22
     - The reason given for the wider M1 said that it takes a larger share of the standing current than M2. M2 still carries 1.3 to 1.5 times M1's current at standing, because its drain sits about 1.4 V lower.
     - documentation fault
     - The documents give the measured currents and state the wider M1 as what the scratch runs showed (less undershoot at the fast corners, more 8 mA margin).
     - doc/stage_sink.md, operating point table (DC op at tt)
   * - 23
     - The wake-up bench took VLO 2.1 us after EN as its final level, but Cc settles with a time constant near 1.5 us. An OTA preset a few millivolts off therefore moved the reference, and a change that set the preset high when hot read 188.5 ns at ss_hot_high although VLO was still 20 mV below its settled level (476 ns against it). The earlier design read 190 ns at ff_rc_high against 545 ns settled.
     - bench fault
     - The bench runs to 8 us and takes its reference 7.8 us after EN. The change was withdrawn, and the preset follows VHI instead. Its sigma under mismatch (about 7 mV at tt) was checked with ten samples at five corners.
     - wakeup bench, every corner and crossing; doc/attempts/wakeup_ss_hot_high_2.md
   * - 24
     - Standing loop gain is paid in current. At zero load the loop sinks exactly the standing current, and M3 runs in weak inversion, so the sink's transconductance is I_stand/(n VT) however M1 and M2 share it. 47 % more standing current would take sink_only at ff_hot from 326 to about 500 uA, and more OTA gain would take the 8 mA margin at ss, 125 C from 50.8 to about 43 degrees.
     - misses a row
     - The wake-up is shortened by an assist that acts only after EN rises (row 25), so the standing current and the OTA are unchanged. The assist's sense string draws 20 uA from VLO, which the standing resistor of 5.5 kOhm covers, so the sink keeps its standing current. sinkonly and loop run at every crossing, ff_cold included.
     - sink_only (393.7 uA at ff_cold, 326.9 uA at ff_hot) and phase_margin_8ma at every crossing, ``make crossings``
   * - 25
     - A wake-up assist at VHI 4.75 V: VLO rests below its settled level there, and only the standing current lifts it, so every pC that an assist removes costs about 5 ns of wake-up at ss_cold. An assist that acts before READY, during a burst or after a short EN low would take VLO below its target.
     - misses a row
     - hoisink_assist pulls about 100 uA out of G2 while a comparator sees VLO more than 49 to 62 mV above 3.30 V, from its own string of VLO, only in a window that opens once READY is high and about 25 ns after EN, and closes 50 to 105 ns after READY. Its sense string switches on with EN, so FBA has settled before the window opens, and its gate and switch are off outside the window. At VHI 4.75 V VLO rests below the trip point and the assist does not act. The trip point is not raised by the comparator's delay times VLO's slew (doc/assist.md gives the trade).
     - wakeup at every corner and crossing and ``make wakeup-mismatch``; rows assist_threshold, assist_window, assist_edge, assist_burst and assist_chatter; fault assist_stuck_on caught by static_zero_load
   * - 26
     - The decap drawn over the divider or the bias: its met3 bottom plate at VSS would merge with the met3 plate of XCFF (FB), which opens the loop, or of XCR (ready_raw), or need a 1.34 um hole (capm.11). FB is a 96 kOhm node, so the divider must also stand away from the PNP array.
     - blocks the design
     - The decap is a cell of its own, with its MIM array and its straps and nothing else, so it lies over no other cell. Its VLO and VSS straps run along the edge that will face the sink. The divider is a separate cell, and its distance from the PNP array is set where the top level places it, which is not drawn yet.
     - Magic and KLayout DRC and LVS of hoisink_decap and hoisink_divider (signoff/hoisink_core.toml and signoff/hoisink_amp.toml); the top level's DRC once it is drawn
   * - 27
     - With the blocks drawn, C-only extraction shows no strap resistance: 12 um of met1 along a 400 um decap is 4.2 Ohm, 50 mV at 12 mA. The wire loads between the blocks are still estimates.
     - bench or sign-off fault
     - Each layout script adds up the resistance of every path from its supply ports to its devices, and across the decap's plates, from the kit's sheet and cut resistances. The decap's straps are 24 um of met4 and met5, and the stage's long VLO drop was doubled on met3. The bench-side wrapper of the top level's wire loads comes with the drawn top.
     - tests/test_straps.py, every path at most 0.83 Ohm (worst 0.736 Ohm, VSS to the floor switch in the assist; doc/layout.md)
   * - 28
     - Locked rows too loose to fail first: READY at 195 ns passes bias_start while the wake-up fails, bias_block.sp loaded ENB_INT with 0.2 pF against the stage's 5.7 pF, and amp_static passes an OTA at twice today's offset.
     - bench or sign-off fault
     - Project rows hold the budgets beside the locked rows: bias_ready (READY within 50 ns of EN) in signoff/hoisink_bias.toml, and amp_static_3sigma (the static VLO less 3.30 V within 37 mV at 3 sigma about the mean, 30 samples) in signoff/hoisink_amp.toml. The bias bench loads ENB_INT with the stage's hold, two 46 um MIM units in series with four to VSS.
     - bias_ready on the drawn bias block (31.2 ns at ss_cold); amp_static_3sigma on the drawn OTA and divider (-21.2 to 25.7 mV at tt)
   * - 29
     - Leakage or gmin set G2 in a long sleep, too high after the kick (223 to 338 ns).
     - misses a row
     - G2 sleeps at VLO, and the assist pulls it to a floor set by an M2 replica.
     - wakeup_sleep rows
   * - 30
     - After a sleep of 0.5 to 3 us VLO wakes high, below the trip, and rises on while the OTA's start-up dip holds M3 low (209 to 235 ns).
     - misses a row
     - None yet, three attempts recorded, listed as pending.
     - wakeup_short rows

Two smaller points were folded in. R1 and R2 are 0.69 um wide units, and the static mismatch rows hold with 30 samples at every corner. The sleep path draws about 9 uA in active mode, which the power figure includes.
