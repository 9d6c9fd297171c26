# Output stage, sink, divider and decap

These four blocks carry the load current. hoisink_stage level-shifts the OTA's output up to VLO, hoisink_sink mirrors it 1:8 into the PNP base, hoisink_divider closes the loop and holds the standing and sleep currents, and hoisink_decap holds VLO through the first nanoseconds of an edge.

## Operating point

The currents below are from the operating point of cells/hoisink.spice at tt with VLO regulated (a DC op of the wired regulator with a DC sink load, schematic, 2026-12-23). The gm/ID readings are from the tables of `make tables` (build/gmid/gmid_*_tt.csv, VDS of 2.5 V for the 5 V devices), at the same current per width.

| Device | Standing (0 mA) | 8 mA sink | Reading from the tables |
|---|---|---|---|
| M3, nfet_g5v0d10v5 40/0.5 | 20.6 uA, gate 0.766 V | 177 uA, gate 1.018 V | 0.52 uA/um: VGS 0.75 V, gm/ID 17.2, weak inversion. 4.4 uA/um: gm/ID 11.3 |
| M1, pfet_g5v0d10v5 120/0.5 | 20.6 uA | 177 uA | 0.17 uA/um: VSG 0.90 V, gm/ID 17.4, fT 0.9 GHz |
| M2, pfet_g5v0d10v5 100/0.5 | 28.5 uA | 184 uA | 0.29 uA/um: VSG 0.93 V, gm/ID 16.5, fT 1.3 GHz |
| M4, M5 units, nfet_g5v0d10v5 10/1 | 28.5 uA each | 184 uA each | 2.9 uA/um at L = 1: gm/ID about 8.7, so the 1:8 ratio holds across 3 V of drain difference |
| R4, about 1.3 kOhm | about 310 mV, scaled from 262 mV with the earlier 1.1 kOhm and not rerun | PNPs on | |

M3 works in weak inversion at standing, so a small rise of OUT raises the sink steeply. Its 420 Ohm source resistor (gm x R of 0.15 at standing and 0.84 at 8 mA) nearly halves its gm at 8 mA but hardly changes it at standing, which narrows the rise of the loop gain with load. M1 is 1.2 times as wide as M2, and M2 carries a little more than M1 at standing because its drain sits about 1.4 V lower. G2 is held by 26 pF. The M1 diode's gm of about 0.36 mS at standing gives a time constant near 72 ns, so a load edge raises M2's source-gate voltage directly for the whole 22 ns pulse. R4 of about 1.3 kOhm turns the PNPs on once M5 carries about 0.55 mA, and at standing the drop across it is about 0.31 V at tt, far below the PNPs' turn-on.

## Sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| stage | M3 | nfet_g5v0d10v5 W=40 L=0.5, nf=4 | weak inversion at standing, 0.18 mA for an 8 mA sink |
| stage | XRS3 | res_high_po 2.85/2.9, about 420 Ohm | degeneration that narrows the loop gain's rise with load |
| stage | XMEN | nfet_01v8 W=20 L=0.15, nf=4 | sleep switch, under 10 mV at 0.2 mA |
| stage | M1 | pfet_g5v0d10v5 W=120 L=0.5, nf=12 | 1.2 times M2's width, which cut the undershoot at the fast corners and raised the 8 mA margin in the crossing runs |
| stage | M2 | pfet_g5v0d10v5 W=100 L=0.5, nf=10 | weak inversion at standing, so a rise of VLO with G2 held fires the PNPs within the pulse |
| stage | XCG2 | 6 x cap_mim_m3_1 46/46, 26 pF | four to VSS and two to ENB_INT for the wake-up kick |
| sink | M4, M5 | 9 x nfet_g5v0d10v5 W=10 L=1, nf=2 | unit devices for the 1:8 ratio and the 3 x 3 common-centroid layout |
| sink | R4 | res_high_po 2.85/10, about 1.3 kOhm | PNPs on above about 0.55 mA in M5, which keeps the burst overshoot under 150 mV at the fast corners |
| sink | Q1 to Q16 | pnp_05v5_W3p40L3p40 | about 0.6 mA each at a 10 mA sink; the smaller base charge empties soon after an edge with the longer R4 and keeps the 8 mA margin of the inner loop at ss and 125 C |
| divider | R1, R2 | 7 + 4 units of res_high_po 0.69/79.3 | 1.200/3.300 ratio from one unit |
| divider | R3 | 5 units of res_high_po 0.69/77.3 | sleep ratio 0.693, R1 + R2 + R3 of about 600 kOhm |
| divider | XCFF | cap_mim_m3_1 7/7, 0.1 pF | zero near 6 MHz |
| divider | XRST, XMSW | res_high_po 2.85/47.4, pfet_g5v0d10v5 W=20 | 5.5 kOhm standing source behind a switch |
| divider | XMSA, XRA_1 to XRA_9, XRB_1 to XRB_5, XCFA | pfet_g5v0d10v5 W=4, res_high_po 0.69/50 and 0.69/50.6, MIM 5 x 5 | the wake-up assist's own string of VLO, on with the standing source, FBA at VREF about 55 mV above 3.30 V (doc/assist.md) |
| divider | XMPD, XRPU | nfet_g5v0d10v5 W=2, 5 x res_high_po 0.35/100 | switch gate pulled down by READY, up to VHI by 500 kOhm |
| decap | XC1 | 165 x cap_mim_m3_1 30/30 | 300 pF at tt |

Each block is sized by hand from these readings and checked in the regulator's own benches. The stage and sink together have the bench benches/core_edge.sp, described below. The divider has no block bench of its own.

## Layout

The stage and the sink are drawn by layout/hoisink_core.py with gdstk. `make layout` writes build/gds/hoisink_stage.gds and build/gds/hoisink_sink.gds, and `make layout-png` draws the two pictures below from them. The device sizes are constants at the top of the script, equal to the values in the cell netlists, so a resize redraws and LVS catches any difference. The kit's PNP cell is read from the PDK's GDS at build time and placed as an instance, so no copy of it is kept in the project.

| Cell | Size | Wiring capacitance | Devices matched by LVS |
|---|---|---|---|
| hoisink_stage | 174.2 x 122.5 um | 431.1 fF | 11 devices, 6 ports |
| hoisink_sink | 56.7 x 51.1 um | 161.5 fF | 30 devices, 3 ports |

The figures are from `signoff run --release signoff/hoisink_core.toml` on 2026-12-23 in a clean clone at commit afb2c92, which found no violation in Magic's full rules or the kit's KLayout deck. The wiring capacitance is that of the C-only extraction, which every bench of signoff/hoisink.toml now simulates in place of the two schematics.

![hoisink_sink layout](layout_sink.png)

The sink has three rows of five unit devices on one diffusion each, a dummy at each end and three units between them. M4 is the centre unit of the centre row, so M4 and the eight M5 units share one centroid and every unit sees the same neighbours. The dummies tie their gates and both diffusions to VSS, inside one thick-oxide p-tap ring. M5's drains join on met2 buses to a met3 spine for B, and DRIVE leaves on met3. R4 stands between the B spine and the PNPs. The 16 PNPs are a 4 x 4 array of the kit cell at a pitch of 6.44 um, where the collector rings merge. At the cell's own 6.70 um they would stand 0.26 um apart, under the 0.27 um diffusion spacing. Their collector rings are meshed on met1 to VSS, the emitters rise on met2 to VLO, and the bases run on met3 to B. VLO (met2) and VSS (met1) are 12 um trunks, wide enough for a 12 mA sink.

![hoisink_stage layout](layout_stage.png)

The six 46 x 46 um MIM units of the G2 hold take most of the stage. The two that return to ENB_INT stand in the far column on a met3 plate of their own. The top plates are joined on met4 through a cross of met4 on each unit rather than a full plate, because Magic counts met4 over the capm plate as coupling to the bottom plate, and full plates added about 0.85 pF of false load on G2. M1 and M2 share one row of 22 fingers in an n-well at VLO, with an n-tap ring at VLO. Each drain serves two fingers of one device, and the five M2 drains are spread evenly and symmetrically among the six M1 drains (M1 M2 M1 M2 M1 M2 M1 M2 M1 M2 M1), so both devices share one centroid. M3 and its degeneration resistor share a thick-oxide p-tap ring. The EN switch is a thin-oxide device, so it has a thin-oxide p-tap ring of its own 1.2 um outside HVI, and no ring crosses the edge of HVI. VLO and VSS run as 12 um met2 straps along the top and bottom edges.

## Core bench

benches/core_edge.sp holds the two drawn cells alone, with 300 pF of cap_mim_m3_1 and the standing source's res_high_po from VHI on VLO. A servo sets GATE in the operating point so that VLO sits at 3.300 V, and a 1000 s RC freezes GATE through the transient. EN_INT is at VDD and ENB_INT at VSS. One load edge (8 mA for 2 ns, then 4 mA for 20 ns, 0.5 ns ramps) enters VLO through the fixture's four wires in parallel. The bench prints rise_mv, the rise of VLO above its level before the edge, which the row core_edge holds to the specification's overshoot limit of 250 mV.

| Corner | rise_mv, schematic | rise_mv, extracted | G2 rise, schematic |
|---|---|---|---|
| tt | 153.6 | 153.4 | 84 mV |
| ss_cold | 156.1 | 156.0 | 89 mV |
| ff_hot | 136.8 | 137.1 | 64 mV |

The extracted figures are from the run above. The schematic figures are from `signoff sim signoff/hoisink_core.toml core_edge --schematic` on the same commit. The local path alone absorbs an edge with about 94 mV to spare, and the drawn core keeps it. G2 is not held during the plateau. It rises by 64 to 89 mV, because M1 conducts more as VLO rises and charges the hold capacitance.

