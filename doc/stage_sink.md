# Output stage, sink, divider and decap

These four blocks carry the load current. hoisink_stage level-shifts the OTA's output up to VLO, hoisink_sink mirrors it 1:8 into the PNP base, hoisink_divider closes the loop and holds the standing and sleep currents, and hoisink_decap holds VLO through the first nanoseconds of an edge.

## Operating point

The currents below are from the operating point of cells/hoisink.spice at tt with VLO regulated (a DC op of the wired regulator with a DC sink load of 0 and 8 mA, schematic, 2026-12-23). The gm/ID readings are from the tables of `make tables` (build/gmid/gmid_*_tt.csv, VDS of 2.5 V for the 5 V devices), at the same current per width.

| Device | Standing (0 mA) | 8 mA sink | Reading from the tables |
|---|---|---|---|
| M3, nfet_g5v0d10v5 40/0.5 | 45.8 uA, gate 0.841 V | 208 uA, gate 1.096 V | 1.15 uA/um: VGS 0.80 V, gm/ID 15.8, weak inversion. 5.2 uA/um: gm/ID 10.2 |
| M1, pfet_g5v0d10v5 120/0.5 | 18.4 uA | 177 uA | 0.15 uA/um: VSG 0.90 V, gm/ID 17.5, fT 0.85 GHz |
| M2, pfet_g5v0d10v5 100/0.5 | 25.8 uA | 183 uA | 0.26 uA/um: VSG 0.92 V, gm/ID 16.9, fT 1.1 GHz |
| M4, M5 units, nfet_g5v0d10v5 10/1 | 25.8 uA each | 183 uA each | 2.6 uA/um at L = 1: gm/ID about 8.8, so the 1:8 ratio holds across 3 V of drain difference |
| G2 standing feed, about 30 kOhm | 27.4 uA | 32 uA | |
| R4, about 1.1 kOhm | 237 mV | 849 mV, PNPs on | |

M3 works in weak inversion at standing, so a small rise of OUT raises the sink steeply. It carries M1's current and the divider's G2 standing feed, about 30 kOhm from VLO into G2 that is switched on with the standing source. The feed doubles M3's standing current, and with it M3's gm and the loop gain at the standing point, while M1's gm at G2 moves by only a tenth. This shortens the wake-up from a high rest, where the last 100 mV of VLO settle at the loop's standing gain. Its 630 Ohm source resistor (gm x R of 0.46 at standing and 1.34 at 8 mA) takes a third off M3's gm at standing and more than half at 8 mA, which narrows the rise of the loop gain with load. It also limits how far M3 pulls G2 below its standing level during an edge, which would otherwise leave VLO low after the edge. M1 is 1.2 times as wide as M2, and M2 carries a little more than M1 at standing because its drain sits about 1.4 V lower. G2 is held by 26 pF. M1's gm of about 0.32 mS at standing and the feed's 33 uS give a time constant near 73 ns, so a load edge raises M2's source-gate voltage directly for the whole 22 ns pulse. R4 of about 1.1 kOhm turns the PNPs on once M5 carries about 0.6 mA, and at standing the drop across it is 0.24 V at tt, far below the PNPs' turn-on.

## Sizes

| Block | Device | Size | Reason |
|---|---|---|---|
| stage | M3 | nfet_g5v0d10v5 W=40 L=0.5, nf=4 | weak inversion at standing, 0.21 mA for an 8 mA sink |
| stage | XRS3 | res_high_po 2.85/4.35, about 630 Ohm | degeneration that narrows the loop gain's rise with load and bounds M3's pull on G2 during an edge |
| stage | XMEN | nfet_01v8 W=20 L=0.15, nf=4 | sleep switch, under 10 mV at 0.2 mA |
| stage | M1 | pfet_g5v0d10v5 W=120 L=0.5, nf=12 | 1.2 times M2's width, which cut the undershoot at the fast corners and raised the 8 mA margin in the crossing runs |
| stage | M2 | pfet_g5v0d10v5 W=100 L=0.5, nf=10 | weak inversion at standing, so a rise of VLO with G2 held fires the PNPs within the pulse |
| stage | XCG2 | 6 x cap_mim_m3_1 46/46, 26 pF | four to VSS and two to ENB_INT for the wake-up kick |
| sink | M4, M5 | 9 x nfet_g5v0d10v5 W=10 L=1, nf=2 | unit devices for the 1:8 ratio and the 3 x 3 common-centroid layout |
| sink | R4 | res_high_po 2.85/8.5, about 1.1 kOhm | PNPs on above about 0.6 mA in M5 |
| sink | Q1 to Q20 | pnp_05v5_W3p40L3p40 | about 0.5 mA each at a 10 mA sink; fewer bases to charge keep the 8 mA margin of the inner loop at ss and 125 C |
| divider | R1, R2 | 7 + 4 units of res_high_po 0.69/79.3 | 1.200/3.300 ratio from one unit |
| divider | R3 | 5 units of res_high_po 0.69/78.4 | sleep ratio 0.690, R1 + R2 + R3 of 602 kOhm |
| divider | XCFF | cap_mim_m3_1 7/7, 0.1 pF | zero near 6 MHz |
| divider | XRST, XMSW | res_high_po 2.85/49, pfet_g5v0d10v5 W=20 | 5.7 kOhm standing source behind a switch |
| divider | XMG2, XRG2 | pfet_g5v0d10v5 W=2, res_high_po 0.69/63 | G2 standing feed, about 30 kOhm from VLO into G2, on with the standing source |
| divider | XMPD, XRPU | nfet_g5v0d10v5 W=2, 5 x res_high_po 0.35/100 | switch gate pulled down by READY, up to VHI by 500 kOhm |
| decap | XC1 | 165 x cap_mim_m3_1 30/30 | 300 pF at tt |

Each block is sized by hand from these readings and checked in the regulator's own benches. The stage and sink together have the bench benches/core_edge.sp, described below. The divider has no block bench of its own.

## Layout

The stage and the sink are drawn by layout/hoisink_core.py with gdstk. `make layout` writes build/gds/hoisink_stage.gds and build/gds/hoisink_sink.gds, and `make layout-png` draws the two pictures below from them. The device sizes are constants at the top of the script, equal to the values in the cell netlists, so a resize redraws and LVS catches any difference. The kit's PNP cell is read from the PDK's GDS at build time and placed as an instance, so no copy of it is kept in the project.

| Cell | Size | Wiring capacitance | Devices matched by LVS |
|---|---|---|---|
| hoisink_stage | 174.2 x 122.5 um | 430.9 fF | 11 devices, 7 ports |
| hoisink_sink | 56.7 x 51.1 um | 161.5 fF | 30 devices, 3 ports |

The figures are from `signoff run signoff/hoisink_core.toml` on 2026-12-23 with RS3 at 630 Ohm and G2 as a port, which found no violation in Magic's full rules or the kit's KLayout deck. The wiring capacitance is that of the C-only extraction, which every bench of signoff/hoisink.toml now simulates in place of the two schematics.

![hoisink_sink layout](layout_sink.png)

The sink has three rows of five unit devices on one diffusion each, a dummy at each end and three units between them. M4 is the centre unit of the centre row, so M4 and the eight M5 units share one centroid and every unit sees the same neighbours. The dummies tie their gates and both diffusions to VSS, inside one thick-oxide p-tap ring. M5's drains join on met2 buses to a met3 spine for B, and DRIVE leaves on met3. R4 stands between the B spine and the PNPs. The 20 PNPs are a 4 x 5 array of the kit cell at a pitch of 6.44 um, where the collector rings merge. At the cell's own 6.70 um they would stand 0.26 um apart, under the 0.27 um diffusion spacing. Their collector rings are meshed on met1 to VSS, the emitters rise on met2 to VLO, and the bases run on met3 to B. VLO (met2) and VSS (met1) are 12 um trunks, wide enough for a 12 mA sink.

![hoisink_stage layout](layout_stage.png)

The six 46 x 46 um MIM units of the G2 hold take most of the stage. The two that return to ENB_INT stand in the far column on a met3 plate of their own. The top plates are joined on met4 through a cross of met4 on each unit rather than a full plate, because Magic counts met4 over the capm plate as coupling to the bottom plate, and full plates added about 0.85 pF of false load on G2. M1 and M2 share one row of 22 fingers in an n-well at VLO, with an n-tap ring at VLO. Each drain serves two fingers of one device, and the five M2 drains are spread evenly and symmetrically among the six M1 drains (M1 M2 M1 M2 M1 M2 M1 M2 M1 M2 M1), so both devices share one centroid. M3 and its degeneration resistor share a thick-oxide p-tap ring. The EN switch is a thin-oxide device, so it has a thin-oxide p-tap ring of its own 1.2 um outside HVI, and no ring crosses the edge of HVI. VLO and VSS run as 12 um met2 straps along the top and bottom edges.

## Core bench

benches/core_edge.sp holds the two drawn cells alone, with 300 pF of cap_mim_m3_1, the standing source's res_high_po from VHI on VLO and the divider's G2 standing feed (its switch and resistor) from VLO into G2. A servo sets GATE in the operating point so that VLO sits at 3.300 V, and a 1000 s RC freezes GATE through the transient. EN_INT is at VDD and ENB_INT at VSS. One load edge (8 mA for 2 ns, then 4 mA for 20 ns, 0.5 ns ramps) enters VLO through the fixture's four wires in parallel. The bench prints rise_mv, the rise of VLO above its level before the edge, which the row core_edge holds to the specification's overshoot limit of 250 mV.

| Corner | rise_mv, schematic | rise_mv, extracted | G2 rise, schematic |
|---|---|---|---|
| tt | 161.5 | 161.3 | 89 mV |
| ss_cold | 164.3 | 164.2 | 94 mV |
| ff_hot | 144.2 | 143.8 | 69 mV |

The extracted figures are from the run above. The schematic figures are from `signoff sim signoff/hoisink_core.toml core_edge --schematic` on the same day. The local path alone absorbs an edge with about 86 mV to spare, and the drawn core keeps it. The G2 standing feed costs about 8 mV here, because its current grows as VLO rises and lifts G2 further during the edge (89 mV at tt, against 84 mV with the feed taken out of the bench in a scratch run). G2 is not held during the plateau. It rises by 69 to 94 mV, because M1 conducts more as VLO rises and charges the hold capacitance.
