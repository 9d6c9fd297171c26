# VLO noise

Most of the noise on VLO between 10 kHz and 10 MHz comes from the error amplifier and the feedback divider. The loop passes both to VLO with the closed-loop gain VLO/VREF of 2.75, up to the loop crossover near 2 MHz. The noise of the reference itself is not included. The testbench drives VREF from an ideal source and makes its 1 kOhm series resistor noiseless (noisy=0), so the figure is that of the regulator alone. Multiply your reference's noise by 2.75 and add it in root-sum-square.

## Figures

| Corner | vlo_uvrms | vlo_raw_uvrms | Negative terms | vlo_negative_uvrms |
|---|---|---|---|---|
| tt | 366.3 uVrms | 366.3 uVrms | 0 | 0 |
| ss_cold | 323.6 uVrms | 323.6 uVrms | 0 | 0 |
| ff_hot | 408.7 uVrms | 408.7 uVrms | 0 | 0 |

Each row is from the noise bench of `signoff run --release signoff/hoisink.toml`, run on 2026-12-23 in a clean clone at commit 1fb851a, whose cells carry the G2 standing feed, the 630 Ohm RS3 and the OTA preset fed from VHI. These raised the noise by about a fifth at every corner (from 305.7 uVrms at tt), because the feed doubles M3's gm and moves the standing crossover from about 1.45 to 2.1 MHz at tt, so the closed-loop gain of 2.75 holds over a wider band. The ranking of the devices did not change. The stage and the sink are simulated from their C-only extraction and the bias block, OTA, divider and decap from their schematic, with estimated wire loads at the top level. signoff labels the row "measured on the schematic" because some blocks are schematics.

vlo_uvrms is the row's figure. It is the square root of the sum of every positive noise term. vlo_raw_uvrms is the total that ngspice integrates (onoise_total), negative terms included. vlo_negative_uvrms is the square root of the magnitude of the negative terms' sum, and negative_terms is their count. Before this bench was changed, the row printed the raw total with the 1 kOhm fixture resistor still noisy, 318.4 uVrms at tt (274.7 to 366.1 over the corners).

## Largest contributors

The shares are of the noise power without negative terms, from the same runs. The four R2 units of the divider have equal shares.

| Device | Block and function | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| XNO | OTA, output mirror nfet | 142.6 uV, 15.2 % | 130.2 uV, 16.2 % | 155.3 uV, 14.4 % |
| XNC | OTA, mirror diode nfet | 141.4 uV, 14.9 % | 129.3 uV, 16.0 % | 154.1 uV, 14.2 % |
| XIP | OTA, input pair | 115.8 uV, 10.0 % | 98.5 uV, 9.3 % | 130.7 uV, 10.2 % |
| XIN | OTA, input pair | 113.7 uV, 9.6 % | 97.1 uV, 9.0 % | 128.5 uV, 9.9 % |
| XPAO | OTA, output mirror pfet | 87.9 uV, 5.8 % | 77.5 uV, 5.7 % | 103.9 uV, 6.5 % |
| XPBO | OTA, output mirror pfet | 87.4 uV, 5.7 % | 77.1 uV, 5.7 % | 102.9 uV, 6.3 % |
| XR2_1 to XR2_4, each | divider, R2 body | 81.6 uV, 5.0 % | 71.4 uV, 4.9 % | 89.5 uV, 4.8 % |

The six OTA devices carry about 61 % of the noise power at tt, and the four R2 units another 20 %. Lower noise would need more gm in the input pair relative to the mirrors, or a lower-resistance divider. The ranking lists ngspice's elements, so the head and the body of a poly resistor are separate entries.

## The negative noise of the kit's switch

The kit gives a fully-on nfet_g5v0d10v5 a negative channel thermal noise, which lowers the total that .noise reports. The READY pull-down XMPD of the standing source's switch is such a device. Its gate is driven by READY at VDD (1.71 to 1.89 V), and in these runs none of its noise generators, nor any other device's, is negative at any corner. The raw total therefore equals vlo_uvrms, and the noise figure does not read low.

The bench still lists every negative generator by name in its log and leaves it out of vlo_uvrms. If a later change produces one, you will see negative_terms above zero and vlo_uvrms above vlo_raw_uvrms.

## How the bench measures

The deck runs .noise from 10 kHz to 10 MHz at 20 points a decade, with a points-per-summary argument so that ngspice also integrates each noise generator of each device over the band (the noise2 plot). With sqrnoise set, every term is in V^2 and keeps its sign. The deck reads the names of the terms back from the run's own ASCII raw file (noise_terms.raw in the run folder) with cut, grep and sed, because the control language cannot list the vectors of a plot. The values are those of the noise2 vectors.

The run fails in any of these cases:

- READY is below 0.9 V in the operating point, so the bias has not started.
- The first or last frequency is not exactly 10 kHz or 10 MHz.
- VLO/VREF at 10 kHz is more than 5 % from 2.75, because .noise solves its own operating point and the loop must regulate in it.
- Fewer than ten devices are read, or the resistors give no thermal noise.
- The generators, or the devices, add up to something other than onoise_total within 1e-6.

The generator kinds that the deck knows are those of the MOSFETs, resistors and PNPs in this design. A device of another kind makes the sum check fail until its generator names are added to the deck's list.

The poly resistors make noise in .noise. The 78 resistor elements give 209.4 uVrms of thermal noise at tt (183.5 at ss_cold, 229.6 at ff_hot), and the R2 units are among the largest terms.
