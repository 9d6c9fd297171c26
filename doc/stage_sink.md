# Output stage, sink, divider and decap

These four blocks carry the load current. hoisink_stage level-shifts the OTA's output up to VLO, hoisink_sink mirrors it 1:8 into the PNP base, hoisink_divider closes the loop and holds the standing and sleep currents, and hoisink_decap holds VLO through the first nanoseconds of an edge.

## Operating point

The currents below are from the operating point of cells/hoisink.spice at tt with VLO regulated (a DC op of the wired regulator, schematic, 2026-12-22). The gm/ID readings are from the tables of `make tables` (build/gmid/gmid_*_tt.csv, VDS of 2.5 V for the 5 V devices), at the same current per width.

| Device | Standing (0 mA) | 8 mA sink | Reading from the tables |
|---|---|---|---|
| M3, nfet_g5v0d10v5 40/0.5 | 16.5 uA, gate 0.754 V | 193 uA, gate 1.038 V | 0.41 uA/um: VGS 0.74 V, gm/ID 17.4, weak inversion. 4.8 uA/um: gm/ID 11.2 |
| M1, M2, pfet_g5v0d10v5 80/0.5 | 16.5 and 27.6 uA, VSG 0.95 V | 229 uA in M2 | 0.34 uA/um: VSG 0.94 V, gm/ID 16.2, fT 1.4 GHz |
| M4, M5 units, nfet_g5v0d10v5 10/1 | 28 to 30 uA each | 237 uA each | 2.9 uA/um at L = 1: gm/ID about 7, gm/gds over 300, so the 1:8 ratio holds across 3 V of drain difference |
| R4, about 580 Ohm | 150 mV | 830 mV, PNPs on | |

M3 works in weak inversion at standing, so a small rise of OUT raises the sink steeply. Its 420 Ohm source resistor (gm x R of 0.12 at standing and 0.9 at 8 mA) halves its gm at 8 mA but hardly changes it at standing, and this keeps the loop crossover between about 1.5 MHz and 11 MHz. M1 and M2 are equal, so M2 follows M3's current at DC. G2 is held by 19.5 pF. The M1 diode's gm of about 0.27 mS at standing gives a time constant near 70 ns, so a load edge raises M2's source-gate voltage directly for the whole 22 ns pulse.

## Sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| stage | M3 | nfet_g5v0d10v5 W=40 L=0.5, nf=4 | weak inversion at standing, 0.2 mA for an 8 mA sink |
| stage | XRS3 | res_high_po 2.85/2.9, about 420 Ohm | degeneration that narrows the loop gain's rise with load |
| stage | XMEN | nfet_01v8 W=20 L=0.15, nf=4 | sleep switch, under 10 mV at 0.2 mA |
| stage | M1, M2 | pfet_g5v0d10v5 W=80 L=0.5, nf=8 | weak inversion at standing, so 150 mV on VLO gives about 4 mA of sink at ss_cold with G2 held |
| stage | XCG2 | 6 x cap_mim_m3_1 40/40, 19.5 pF | four to VSS and two to ENB_INT for the wake-up kick |
| sink | M4, M5 | 9 x nfet_g5v0d10v5 W=10 L=1, nf=2 | unit devices for the 1:8 ratio and the 3 x 3 common-centroid layout to come |
| sink | R4 | res_high_po 2.85/4.2 | PNPs on above 1.2 mA in M5 |
| sink | Q1 to Q32 | pnp_05v5_W3p40L3p40 | 0.3 mA each at a 10 mA sink, beta about 9 at tt |
| divider | R1, R2 | 7 + 4 units of res_high_po 0.69/79.3 | 1.200/3.300 ratio from one unit |
| divider | R3 | 5 units of res_high_po 0.69/78.4 | sleep ratio 0.690, R1 + R2 + R3 of 602 kOhm |
| divider | XCFF | cap_mim_m3_1 7/7, 0.1 pF | zero near 6 MHz |
| divider | XRST, XMSW | res_high_po 2.85/49, pfet_g5v0d10v5 W=20 | 5.7 kOhm standing source behind a switch |
| divider | XMPD, XRPU | nfet_g5v0d10v5 W=2, 5 x res_high_po 0.35/100 | switch gate pulled down by READY, up to VHI by 500 kOhm |
| decap | XC1 | 165 x cap_mim_m3_1 30/30 | 300 pF at tt |

Each block is sized by hand from these readings and checked in the regulator's own benches. No block bench of its own exists for the stage, the sink or the divider.
