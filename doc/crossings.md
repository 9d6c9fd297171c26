# Corner crossings

The locked corners pair slow devices with cold, low supplies and high passives (ss_cold) and fast devices with hot, high supplies and low passives (ff_hot). The ranges of the specification (VHI 4.75 to 5.25 V, VDD 1.71 to 1.89 V, -40 to 125 C) also allow the other pairings. sweeps/crossings.toml runs each block bench, the core bench of the drawn stage and sink, the static and loop benches and the burst once at six of them. The stage and sink are simulated from their C-only extraction, as in signoff/hoisink.toml. Its rows are the project's own and are not locked. CI never runs it, because it lies outside signoff/.

| Crossing | Process | Temperature | VDD | VHI | Resistors and capacitors | Why these supplies |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.89 V | 5.25 V | high | slow and cold at high supply |
| ff_hot_low | ff | 125 C | 1.71 V | 4.75 V | low | fast and hot at low supply |
| ss_hot | ss | 125 C | 1.71 V | 4.75 V | high | least headroom for the OTA and the bias, least standing current |
| ff_cold | ff | -40 C | 1.89 V | 5.25 V | low | most standing current, least decap, fastest edge |
| ss_rc_low | ss | -40 C | 1.71 V | 4.75 V | low | slow devices against the least decap |
| ff_rc_high | ff | 125 C | 1.89 V | 5.25 V | high | fast, leaky devices against the least standing current at high supply |

## Running it

You run every bench at every crossing with

    make crossings

which draws the layout, calls `signoff run sweeps/crossings.toml -j 4` and copies the table and the figures to build/crossings/table.md and build/crossings/values.csv. A missed row does not stop the target, since the table is the result, but an error of signoff itself does. To run one bench at one crossing, use for example `signoff sim sweeps/crossings.toml burst --corner ss_hot`.

| Bench | Deck | Rows |
|---|---|---|
| bias_block | benches/blocks/bias_block.sp | start within 50 ns of EN and of a supply ramp, READY within 50 ns and at VDD, 40 uA from VDD, core off with EN low |
| ota_block | benches/blocks/ota_block.sp | 300 uA from VDD, DC gain at least 40 dB, GBW at least 60 MHz into M3's gate |
| core_edge | benches/core_edge.sp | rise of VLO on one load edge at most 250 mV, drawn stage and sink with GATE held |
| static | benches/static.sp | VLO within 3.22 to 3.38 V at zero load and at 4 mA |
| loop | benches/loop.sp | phase margin at least 45 degrees at standing and at 8 mA |
| burst | benches/burst.sp | settled error 80 mV, overshoot 250 mV, undershoot 80 mV, recovery 100 ns |

The block rows are the budgets of the architecture's block table. The regulator rows carry the specification's limits. The OTA's systematic offset, its sleep preset error, the bias block's sleep leakage, the power over the burst and the 150 mV overshoot stretch are printed without gating. The OTA's offset budget is a 3 sigma mismatch figure, and the crossings load no mismatch.

## Results

`make crossings` ran on 2026-12-22 at commit 1d55f71 plus the working tree that added the core bench to the crossings, and took about 5 minutes of wall time on four cores. The bias block, OTA, divider and decap are simulated from the schematic netlists of cells/ with the top level's estimated wire loads, and the stage and sink from their C-only extraction. The verdict was SIGNOFF FAIL, with 17 of 19 gating rows met at every crossing. Recovery is missed at two crossings and core_edge at one.

| Row | Unit | ss_cold_high | ff_hot_low | ss_hot | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| bias_start | ns | 5.283 | 7.89 | 9.373 | 4.414 | 7.818 | 5.75 |
| bias_ready | ns | 13.3 | 10.88 | 15.87 | 8.065 | 13.85 | 10.37 |
| bias_start_ramp | ns | -69.92 | -183.3 | -168.2 | -76.4 | -94.46 | -152.2 |
| bias_ready_ramp | ns | -119.9 | -293.5 | -246.9 | -143.6 | -149.1 | -251.5 |
| bias_ready_level | V | 1.89 | 1.71 | 1.71 | 1.89 | 1.71 | 1.89 |
| bias_supply | uA | 18.86 | 32.47 | 22.72 | 25.98 | 23.84 | 24.76 |
| bias_off | nA | 1.9e-14 | 1.7e-07 | 1.1e-07 | 4.9e-14 | 1.7e-14 | 1.5e-07 |
| bias_sleep_supply (printed) | uA | 3.6e-05 | 0.7118 | 0.02263 | 0.00026 | 2.8e-05 | 0.9985 |
| ota_supply | uA | 41.63 | 42.65 | 42.28 | 41.99 | 40.97 | 43.16 |
| ota_gain | dB | 45.14 | 42.77 | 43.47 | 45.09 | 44.28 | 43.16 |
| ota_gbw | MHz | 83.48 | 61.77 | 60.06 | 85.27 | 80.93 | 62.51 |
| ota_offset (printed) | mV | 0.7568 | -0.7644 | -0.201 | 0.3312 | 0.8164 | -0.7126 |
| ota_preset (printed) | mV | 23.6 | 3.674 | -15.65 | 24.26 | -5.483 | 34.63 |
| core_edge | mV | 204.7 | 238.9 | 216.3 | 246.7 | **261.7** | 190.6 |
| static_zero_load | V | 3.302 | 3.296 | 3.298 | 3.301 | 3.303 | 3.294 |
| static_4ma | V | 3.307 | 3.302 | 3.305 | 3.305 | 3.307 | 3.303 |
| phase_margin_standing | deg | 67.39 | 68.42 | 69.36 | 63.95 | 66.08 | 69.24 |
| phase_margin_8ma | deg | 50.69 | 57.03 | 47.74 | 46.92 | 51.06 | 57.59 |
| function (settled error) | mV | 4.198 | 12.83 | 1.52 | 2.387 | 4.091 | 19.62 |
| overshoot | mV | 178.7 | 162.2 | 152.5 | 206.5 | 129.6 | 183.3 |
| undershoot | mV | 11.67 | 12.69 | 4.489 | 23.92 | 10.18 | 10.54 |
| recovery | ns | 58.66 | 81.05 | **127.7** | **100.6** | 59.45 | 58.39 |
| overshoot_stretch (150 mV) | mV | 178.7 | 162.2 | 152.5 | 206.5 | 129.6 | 183.3 |
| power (printed) | mW | 1.752 | 1.477 | 1.112 | 2.313 | 1.59 | 1.625 |

Negative ramp times mean that the bias and READY were up before VDD reached 1.6 V. The bias block, the OTA and the divider work at every crossing. The OTA's GBW has the least margin, 60.1 MHz at ss_hot against 60 MHz, and the 8 mA phase margin falls to 47.0 degrees at ff_cold. The 150 mV overshoot stretch is missed at five crossings, as it is at the locked corners.

## Misses

### Recovery at ss_hot, 127.7 ns against 100 ns

After each rising edge VLO peaks about 150 mV high and then decays with a time constant near 45 ns, so it takes 128 ns to come within 20 mV. The loop bench gives a crossover at the standing current of 0.81 MHz at ss_hot, against 1.87 MHz at ss_cold_high. M3, M1 and M2 work in weak inversion at standing, so their gm per unit of current falls as the temperature rises. The standing current is also at its least here (about 210 uA from VHI at 4.75 V with high resistors). The local path through M2 and the OTA's correction through M3 are therefore both at their weakest.

The miss is not mended. Two changes to the blocks that may be changed were tried once on scratch copies of the cells with `signoff sim`, and neither is kept: The probe and trial runs of this section were made before the core was drawn, with the stage and sink on their schematic, where the miss read 127.6 ns.

| Change | ss_hot recovery | Side effect |
|---|---|---|
| OTA Rz from 160 to 200 um (75 to 94 kOhm), mid-band gain up 25 % | 88.6 ns | 8 mA phase margin 37.9 degrees at ss_cold_high, and at ff_cold 45.9 mV of undershoot and 117 ns of recovery |
| Standing resistor XRST from 49 to 40 um, 22 % more standing current | 114 ns | outside the architecture's 215 to 420 uA range for the standing current at the fast corners |

More OTA gain moves the 8 mA crossover too, and the 8 mA margin is already the binding one. A mend needs the loop gain at standing to rise without the gain at 8 mA, and that is set in hoisink_stage. The stage would need either a standing bias of M3, M1 and M2 that does not fall with temperature, or a gain that rises less from standing to 8 mA so that the OTA's Rz can grow. A scratch trial with M3's degeneration XRS3 doubled (l = 5.8 um) together with the larger Rz raised the 8 mA margins (54.1 degrees at ss_cold_high, 49.7 at ff_cold) but left the recovery at 118.7 ns at ss_hot and 100.6 ns at ff_cold, because the degeneration also takes gain at standing. The miss therefore stays open until the stage is reworked.

### Recovery at ff_cold, 100.6 ns against 100 ns

At ff_cold the decap is at its least (low capacitors) and the edge is fastest, so the overshoot is the largest of all crossings (206 mV). The sink then overshoots in turn. A probe run of the burst with the OTA output and the sink's DRIVE saved shows DRIVE still 75 mV above its standing level when VLO has already fallen 13 mV below it, and VLO settles about 23 mV below its pre-burst level. It stays just outside the 20 mV band until the falling input edge at 3.4 us lifts it, 100.4 ns after the rising edge (100.6 ns with the extracted core). The charge that the edge stores on the OTA's Cc is small (6 mV, worth about 4 mV at VLO). The ring follows from the loop's 46.9 degree margin at 8 mA at this crossing, the least of all.

The miss is not mended. More OTA gain makes it worse (see the table above), and less gain lengthens the ss_hot recovery. The stage and sink would need a faster release of DRIVE after an edge, or a flatter gain from standing to 8 mA, to damp the ring.

### core_edge at ss_rc_low, 261.7 mV against 250 mV

core_edge drives the drawn stage and sink with a fixed edge of 8 mA for 2 ns and 4 mA for 20 ns, with GATE frozen, so only the local path through G2 and M2 acts. ss_rc_low pairs slow, cold devices, where M2 gives the least current for a rise of its source-gate voltage, with the low capacitor corner, where the decap is about 265 pF. The local path alone then lets VLO rise 262 mV. The burst of the whole regulator at the same crossing overshoots only 130 mV, because the transistor-level load draws less at slow corners (4.8 mA peak and 2.8 mA plateau at ss_cold) and the OTA acts too, so the regulator meets its overshoot row there. The fixed edge of core_edge is a stress of the drawn core and not the load that the regulator sees at this crossing.

The miss is not mended. The lever is the local path's gain at its slowest, which is also the lever of the 150 mV overshoot stretch: a larger M2 against M1, or a filter between M1 and G2 that holds G2 during the plateau (G2 rises 142 mV during an edge at ss_cold). Either changes the drawn stage and costs loop margin and standing current, so it is taken up with the overshoot stretch and listed until then.

## What was not run

The crossings load no mismatch, so the offset budget and the static rows under mismatch are judged only at the locked corners. The wake-up, power-up, sleep, sink-only and noise benches were not run at the crossings.
