# VLO noise

Most of the noise on VLO between 10 kHz and 10 MHz comes from the error amplifier and the feedback divider. The loop passes both to VLO with the closed-loop gain VLO/VREF of 2.75, up to the loop crossover near 1.5 MHz. The noise of the reference itself is not included. The testbench drives VREF from an ideal source and makes its 1 kOhm series resistor noiseless (noisy=0), so the figure is that of the regulator alone. Multiply your reference's noise by 2.75 and add it in root-sum-square.

## Figures

| Corner | vlo_uvrms | vlo_raw_uvrms | Negative terms | vlo_negative_uvrms |
|---|---|---|---|---|
| tt | 305.7 uVrms | 305.7 uVrms | 0 | 0 |
| ss_cold | 263.9 uVrms | 263.9 uVrms | 0 | 0 |
| ff_hot | 351.8 uVrms | 351.8 uVrms | 0 | 0 |

Each row is from the noise bench of `signoff run --release signoff/hoisink.toml`, run on 2026-12-23 in a clean clone at commit afb2c92. The stage and the sink are simulated from their C-only extraction and the bias block, OTA, divider and decap from their schematic, with estimated wire loads at the top level. signoff labels the row "measured on the schematic" because some blocks are schematics.

vlo_uvrms is the row's figure. It is the square root of the sum of every positive noise term. vlo_raw_uvrms is the total that ngspice integrates (onoise_total), negative terms included. vlo_negative_uvrms is the square root of the magnitude of the negative terms' sum, and negative_terms is their count. Before this bench was changed, the row printed the raw total with the 1 kOhm fixture resistor still noisy, 318.4 uVrms at tt (274.7 to 366.1 over the corners).

## Largest contributors

The shares are of the noise power without negative terms, from the same runs. The four R2 units of the divider have equal shares.

| Device | Block and function | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| XNO | OTA, output mirror nfet | 120.5 uV, 15.5 % | 108.1 uV, 16.8 % | 134.5 uV, 14.6 % |
| XNC | OTA, mirror diode nfet | 119.5 uV, 15.3 % | 107.3 uV, 16.5 % | 133.8 uV, 14.5 % |
| XIP | OTA, input pair | 99.2 uV, 10.5 % | 83.0 uV, 9.9 % | 115.0 uV, 10.7 % |
| XIN | OTA, input pair | 98.1 uV, 10.3 % | 82.3 uV, 9.7 % | 113.6 uV, 10.4 % |
| XPAO | OTA, output mirror pfet | 71.8 uV, 5.5 % | 61.3 uV, 5.4 % | 88.2 uV, 6.3 % |
| XPBO | OTA, output mirror pfet | 71.3 uV, 5.4 % | 61.0 uV, 5.3 % | 87.2 uV, 6.1 % |
| XR2_1 to XR2_4, each | divider, R2 body | 66.8 uV, 4.8 % | 56.8 uV, 4.6 % | 75.9 uV, 4.7 % |

The six OTA devices carry about 63 % of the noise power at tt, and the four R2 units another 19 %. Lower noise would need more gm in the input pair relative to the mirrors, or a lower-resistance divider. The ranking lists ngspice's elements, so the head and the body of a poly resistor are separate entries.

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

The poly resistors make noise in .noise. The 76 resistor elements give 171.3 uVrms of thermal noise at tt (145.8 at ss_cold, 194.6 at ff_hot), and the R2 units are among the largest terms.
