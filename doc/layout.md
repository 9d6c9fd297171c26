# Layout

Every block of hoisink is drawn by its own gdstk script in layout/, which `make layout` runs into build/gds. The scripts share layout/primitives.py, which holds the kit's layer numbers and cut rules and the few primitives that every block needs: a MOS finger row, a tap ring, a via stack, a straight res_high_po body and a MIM unit. Every wire is a straight rectangle placed by its script, and every device size is read from the block's netlist in cells/ when the script starts, so a resized device is redrawn at its new size. The top level that joins the seven cells into one macro is not drawn yet, and the top's netlist still carries the estimated wire loads between the blocks (cells/hoisink.spice). signoff/hoisink.toml simulates every cell from its extraction.

| Cell | Script | Size (um) | Placement and matching |
|---|---|---|---|
| hoisink_stage | layout/hoisink_core.py | 174.2 x 122.5 | doc/stage_sink.md |
| hoisink_sink | layout/hoisink_core.py | 50.2 x 51.1 | doc/stage_sink.md |
| hoisink_decap | layout/hoisink_decap.py | 478.4 x 402.4 | 165 units of 30 x 30 um in 11 rows of 15. One met3 sheet joins the bottom plates (VSS), the top-plate crosses are joined on met4 and fed from met5 columns (VLO). Both straps, 24 um wide, run along the lower edge, which is the edge that faces the sink. |
| hoisink_divider | layout/hoisink_divider.py | 139.4 x 127.7 | R1 and R2 in one row of eleven units, R1 R1 R2 R1 R2 R1 R2 R1 R2 R1 R1, with a dummy at each end. The sense string of the assist is a row of its own, with XCFA and XCFL stacked at its FBA end. R3, XRST and the two pull-ups stand in their own rows, and MSW, MPD, MPA and MSA each in a thick-oxide ring. SWG and SWA run on separate met3 spines, and SWA has no coupling to FBA. |
| hoisink_ota | layout/hoisink_ota.py | 119.5 x 430.9 | The input pair is an ABBA quad with a lone dummy at each end, the load diodes and output mirrors are interdigitated in one n-well, XNC and XNO are interdigitated, and the thick-oxide replicas sit in a ring of their own. The ten 425 um preset units set the cell's height. |
| hoisink_bias | layout/hoisink_bias.py | 62.6 x 91.9 | XMN1 stands in the centre of XMN2A to XMN2D, with a dummy at each end, and XMP1 and XMP2 are interdigitated. |
| hoisink_assist | layout/hoisink_assist.py | 95.2 x 148.5 | The comparator pair is an ABBA row with dummies, its lvt loads are interdigitated, the eight tail fingers share one diffusion with the halves of XS2N at its ends, and the thick-oxide G2 switch XNS has its own ring. The keeper stands at the riser end of the pull-down row, and XRE is one straight 80 um unit beside the nMOS ring. The floor mirror, the thick floor switch and hold pull-downs, and the VLO n-well of the sleep hold, level shifter and M2 replica stand in three rings of their own beside XRE and under XCD. The floor window's gates on rdel_b sit next to XWN2 and XWP2, so rdel_b carries 25.0 fF of wiring (19.0 fF before they were added). |

Each cell passes Magic's full DRC, the kit's KLayout deck and LVS in the sign-off of its configuration (signoff/hoisink_core.toml, hoisink_amp.toml, hoisink_bias.toml and hoisink_assist.toml). The long resistors are straight units with no bend, so Magic extracts them at their drawn length. Thin-oxide and thick-oxide devices never share a ring, and every substrate tap is VSS.

## Supply straps

Extraction is C-only, so no simulation shows the resistance of a strap. Each script therefore adds up the resistance of the path from each supply port to its devices, from the kit's sheet resistances (met1 and met2 0.125, met3 and met4 0.047, met5 0.029 Ohm per square) and cut resistances, and writes it beside the GDS (build/gds/CELL.straps.json). Where a path is spread over several strips or loaded along its length, the script takes the bound. tests/test_straps.py draws every cell and holds every path to 0.83 Ohm, which is 10 mV at 12 mA, the full sink current. The worst path of each cell, from `make layout` at the commit of the release run:

| Cell | Paths | Worst path | Ohm |
|---|---|---|---|
| hoisink_assist | 10 | VSS to the hold pull-downs and floor switch | 0.736 |
| hoisink_divider | 12 | VHI to R3 | 0.717 |
| hoisink_decap | 2 | VSS to the farthest unit | 0.695 |
| hoisink_bias | 6 | VSS to R1 and XCR | 0.658 |
| hoisink_sink | 2 | VSS to the collector mesh | 0.586 |
| hoisink_ota | 7 | VDD to the loads and output mirrors | 0.507 |
| hoisink_stage | 3 | VLO to the M1 and M2 sources | 0.422 |

## Extraction against the schematic

The block benches were run on each extraction and on its schematic (`signoff sim CONFIG BENCH --corner tt,ss_cold,ff_hot`, with and without `--schematic`).

| Figure | Schematic tt / ss_cold / ff_hot | Extracted tt / ss_cold / ff_hot |
|---|---|---|
| OTA unity-gain frequency, Cc removed (MHz) | 72.7 / 82.3 / 62.7 | 56.6 / 65.2 / 46.8 |
| decap at 1 MHz, tt (pF) | 300.0 | 307.8 |
| READY after EN, bias block alone (ns) | 11.4 / 17.8 / 8.7 | 18.9 / 31.2 / 14.2 |
| assist window from READY, assist, bias and divider all schematic or all drawn (ns) | 70.1 / 84.0 / 60.0 | 76.6 / 96.6 / 65.2 |
| assist trip point above 3.30 V, same (mV) | 52.7 / 48.8 / 61.8 | 53.0 / 49.3 / 62.1 |
| assist trip point above 3.30 V, divider drawn, bias and assist schematic (mV) | 52.8 / 48.8 / 61.8 | 52.7 / 48.8 / 61.8 |

The OTA loses a fifth of its bandwidth to about 40 fF more on OUT, 20 fF of it wiring. The decap reads 2.6 % high, mostly because Magic counts the met4 and met5 over each plate against the met3 bottom plate, which the top plate shields in silicon. READY and the assist window are slower because their nodes charge on a few microamps, and each carries 20 to 60 fF of wiring. The divider's ratio is unchanged to every printed digit, and its FB node gains 3.4 fF to VLO and 4.3 fF to VSS.

## Layout fault

tests/faults/divider_link_wrong_end.patch draws the link from the last R1 unit to the first R2 unit at the wrong heads, so FB joins the middle of the R1 string. signoff/hoisink_amp.toml rebuilds the divider with it and expects LVS to fail, and it does. tests/faults/m4_drain_untied.patch does the same for the sink's mirror in signoff/hoisink_core.toml. tests/faults/assist_stuck_on.patch wires the input of the assist's gate driver to the wrong net in the netlist and in layout/hoisink_assist.py alike, so LVS passes on the redrawn cell and the static_zero_load row of signoff/hoisink.toml must catch it on the extraction.
