# Load fixture

The load on VLO is a testbench fixture, not part of the IP. `hoisink_load` in `benches/fixture/hoisink_load.spice` contains four pulse-triggered level shifters in g5v0d10v5 devices. Each one has its latch between VHI and VLO, a gate driver and the gate of a wide pMOS as its load. Each shifter is fed from the VLO pin through its own wire (20 ohm and 50 fF, plain R and C because they model metal).

| Port | Direction | Notes |
|---|---|---|
| VHI | supply | 4.75 to 5.25 V |
| VLO | supply | the regulated rail, receives the load current |
| VDD | supply | 1.71 to 1.89 V, feeds the pulse generators |
| VSS | ground | |
| IN1 to IN4 | input | 0 to VDD square waves, one per shifter |

## Operation

A rising edge of IN fires SET. SET turns on the set switch, whose current (about 1 mA, set by a 1.8 kOhm resistor from VHI less the Vsg of the pMOS mirror) is mirrored into a diode and a pull-down that both return to VLO. The pull-down flips the latch, and the gate driver then empties the load gate into VLO. The gate charge gives the 2 ns peak, and the mirror current gives the plateau, which lasts until SET ends about 22 ns after the edge.

A falling edge of IN fires RESET. RESET is about 3 ns long and runs a reset mirror of about 0.2 mA, which flips the latch back. The load gate is then charged from VHI, so little current reaches VLO on a falling edge.

Both pulses come from one RC node per shifter. It falls slowly through a res_high_po of 27.7 kOhm into a 1 pF cap_mim_m3_1 when IN rises (SET width) and is pulled up fast by a pMOS when IN falls (RESET width).

| Device | Size | Reason |
|---|---|---|
| XRD, XCD | res_high_po 0.69 x 58 um, cap_mim_m3_1 22 x 22 um | SET width of about 22 ns |
| XMDP | pfet_01v8 1.68 / 0.15 um | RESET width of about 3 ns |
| XRS | res_high_po 0.69 x 3 um (1.8 kOhm) | set current of about 1 mA a shifter |
| XMS1 | nfet_g5v0d10v5 20 / 0.5 um | set switch, small drop beside XRS |
| XMS2, XMS3 | pfet_g5v0d10v5 40 / 0.5 um | 1:1 mirror with headroom at VHI 4.75 V |
| XMS4, XMS5 | nfet_g5v0d10v5 40 and 20 / 0.5 um | diode and set pull-down into VLO |
| XMR1 | nfet_g5v0d10v5 2 / 0.5 um | reset current of about 0.2 mA |
| XMR4, XMR5 | nfet_g5v0d10v5 8 and 40 / 0.5 um | 1:5 so the small reset current still flips the latch |
| XML1P, XML2P | pfet_g5v0d10v5 1 and 2 / 0.5 um | weak latch pull-ups |
| XML1N, XML2N | nfet_g5v0d10v5 2 and 1 / 0.5 um | latch pull-downs |
| XMB2N, XMB2P | nfet 18 / 0.5 um, pfet 20 / 0.5 um | gate driver, XMB2N sets the 2 ns discharge |
| XMG | pfet_g5v0d10v5 1000 / 0.5 um | gate load, about 2 pC into VLO a shifter |

Note that the operating point can leave a latch in either state. Start IN high, so that the first edge is a falling one and resets every latch, or else the first rising edge can lack its gate-discharge peak.

## Characterisation

`benches/load_char.sp` holds VLO at 3.3 V with a source and drives all four inputs through 100 ohm with 0.5 ns edges at 5 MHz (falling at 10, 210 and 410 ns, rising at 110.5 and 310.5 ns). It repeats the run at VLO 3.0 and 3.6 V and prints `latch_flips_MV` (gates found at the expected rail 40 to 60 ns after the edges at 110.5, 210 and 310.5 ns, out of 12) and `iload_max_ma_MV`. At 3.3 V it writes `load_current.txt` (time, current into VLO, v(in1)) into its run folder, and `tools/load_profile.py` reads that file. The deck is a bench of sweeps/extra.toml, so signoff supplies the models, the supplies and the temperature of each corner:

```
make load-char
signoff sim sweeps/extra.toml load_char --corner ss_cold
signoff sim sweeps/extra.toml load_char --corner ff_hot
```

`make load-char` runs the bench at tt and draws doc/load_current.png from its record.

The script takes every rising edge that has 50 ns of record after it, reports the one with the most charge, and takes the worst falling edge. The edges are where v(in1) crosses half its maximum.

| Figure | Definition |
|---|---|
| i_peak_ma | largest current from the rising edge to 50 ns after it (or to the next edge) |
| t_peak_ns | total time in that window for which the current is above 6 mA |
| i_plateau_ma | mean current from 2 to 20 ns after the edge |
| plateau_ns | time from 2 ns after the edge to the last fall of the current through half of i_plateau_ma |
| q_edge_pc | charge into VLO over the window |
| i_fall_ma | largest current in the window after a falling edge |
| i_fall_avg_ma | mean current over the 20 ns after a falling edge |

## Measured profile

Four shifters, VLO held at 3.3 V, `tran 100p 420n`, simulated on the fixture's schematic netlist by `signoff sim sweeps/extra.toml load_char` at each corner on 2026-12-22. The slow and fast corners carry their resistor and capacitor corners (high at ss_cold, low at ff_hot).

| Figure | tt, 1.8 V, 5.0 V, 27 C | ss_cold, 1.71 V, 4.75 V, -40 C | ff_hot, 1.89 V, 5.25 V, 125 C |
|---|---|---|---|
| i_peak_ma | 8.52 | 4.77 | 11.45 |
| t_peak_ns | 1.67 | 0 | 2.29 |
| i_plateau_ma | 4.10 | 2.79 | 4.62 |
| plateau_ns | 20.9 | 28.1 | 16.1 |
| q_edge_pc | 95.0 | 79.6 | 98.8 |
| i_fall_ma | 1.04 | 0.61 | 1.34 |
| i_fall_avg_ma | 0.12 | 0.13 | 0.13 |

Every latch flips at VLO 3.0, 3.3 and 3.6 V at tt and ff (12 of 12). At ss with VLO at 3.6 V the count is 8 of 12. The latches do flip there, but with VHI - VLO at 1.15 V the gate driver takes more than 100 ns to return a gate to VHI, and the set current falls to about 0.2 mA a shifter because the mirror runs out of headroom. The largest current into VLO at tt is 11.9 mA with VLO at 3.0 V and 5.1 mA at 3.6 V. At ss_cold t_peak_ns reads 0 because the current never reaches the 6 mA level of that figure.

![Current into VLO at tt](load_current.png)

The same profile with `tran 10p 420n` agrees within 0.1 % on every figure. The bench, three 420 ns runs, takes about 15 s, of which the SKY130 library load is about 4 s. A single 420 ns transient of the fixture takes under 4 s with a 100 ps step limit and about 25 s with 10 ps, so give the burst testbench a step limit near 100 ps.
