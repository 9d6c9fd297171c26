Design review
=============

The plan of hoisink was reviewed before design by readers who had no part in it, and a second reading of the plan and the specification added three cases. A review of the drawn core and the model added the last five. This table keeps each finding, the fix taken, and the bench or run that covers it. Results are from ``signoff run`` of signoff/hoisink.toml and signoff/hoisink_core.toml at tt, ss_cold and ff_hot, with the stage and sink extracted (see doc/results.md for the runs).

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
     - loop bench, phase_margin_standing (68 degrees or more) and phase_margin_8ma (52 degrees or more) at every corner
   * - 2
     - The inner loop through G2, M2, M5 and the PNPs at ff_hot with an 8 mA sink is not seen by a loop broken only at FB.
     - misses a row in substance
     - The loop bench also breaks at the M4/M5 gates and prints the smaller margin of the two breaks. The local path gives about 4 mA at 150 mV above target at ss_cold and the full capacity comes through M3.
     - loop bench, both breaks, standing and 8 mA, every corner
   * - 3
     - The OTA stores about 2.7 V ns of error on each edge at ss_cold and keeps M3 above its standing current afterwards.
     - misses recovery
     - OUT is clamped near 1 mA of M3 current by a replica with M3's degeneration, and Cc is clamped from below by a second replica.
     - burst bench, recovery (50 to 85 ns)
   * - 4
     - The PNP array's stored charge, a base emptied through a kilohm and the OTA's return give 71 to 132 mV of undershoot.
     - misses undershoot
     - R4 is about 580 Ohm, and the PNPs turn on only above 1.2 mA in M5.
     - burst bench, undershoot (10 mV or less)
   * - 5
     - At ss_cold the standing source lifts VLO at only 0.55 mV/ns after an undershoot, so recovery needs 30 mV of undershoot or less.
     - misses recovery
     - Recovery is judged at ss_cold with the weakest standing source and the largest decap.
     - burst bench at ss_cold, recovery
   * - 6
     - From sleep at ss_cold, with OUT starting at VSS, VLO came within 20 mV only after about 250 ns.
     - misses wakeup
     - In sleep OUT is held at a replica of M3's standing gate voltage and the sleep ratio is 0.690. A third of the G2 hold capacitance returns to ENB_INT, so G2 is kicked near its standing level at wake-up.
     - wakeup bench, wakeup (48 to 131 ns)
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
     - sinkonly bench, sink_only (280 uA or less)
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
     - hoisink_stage has an EN_INT switch in series with M3, and OUT's preset comes from a 0.45 uA replica. G2 is kicked near its standing level at wake-up through the hold capacitance.
     - sleep bench (3.449 V and 8.7 uA at tt), wakeup bench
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
     - The 32 PNPs are placed at a pitch of 6.44 um, where the collector rings merge and the base wells stand exactly 1.27 um apart.
     - Magic and KLayout DRC and LVS (32 PNPs) of hoisink_sink in signoff/hoisink_core.toml
   * - 17
     - A model that takes the local path with G2 held misses the overshoot. During the 4 mA plateau M1 carries about as much as M2 and charges the hold capacitance, so G2 rises 130 to 146 mV per edge in core_edge, and the core with G2 clamped rises 162 mV at tt against 226 mV with G2 free.
     - misses model_agreement
     - The model integrates G2 from M1's current, taken from a block run, and M3's, with C_G2 read from the netlist.
     - model bench, model_agreement at every corner; `make model-core` (core with G2 free and clamped against the model, doc/model.md)
   * - 18
     - A circuit fault planted in a drawn cell (R4 or an M5 unit) no longer matches the layout, so LVS fails first and no figure of the model moves.
     - misses the model fault
     - The circuit fault that moves a model figure is the standing resistor XRST at half its length in the divider, which stays schematic. It doubles the standing current that the model reads.
     - [[fault]] tests/faults/standing_resistor_halved.patch, caught by sink_only (632 uA at ff_hot)
   * - 19
     - The corners load the models without mismatch, so OTA instances in one deck are identical, the offset spread reads zero and a yield computed from it reads 100 % whatever the design.
     - bench fault
     - The yield is its own command bench, yield, whose stretch row has three samples. Each sample loads the mismatch models, runs many OTA and divider instances in one deck and prints the spreads beside the model's yield.
     - yield bench, row static_yield (samples = 3)

Two smaller points were folded in. R1 and R2 are 0.69 um wide units, and the static mismatch rows hold with 30 samples at every corner. The sleep path draws about 9 uA in active mode, which the power figure includes.
