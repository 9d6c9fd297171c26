* hoisink error amplifier

.subckt hoisink_ota VDD VSS INP INN OUT NBIAS ENB_INT VHI

* tail, two NBIAS units
XT1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* L=2 keeps VGS high enough for the 1.2 V common mode at 1.71 V and gives area for offset
XIP pa INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XIN pb INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* load diodes
* wide to hold VSG near 1.15 V at ss_cold, which leaves the input pair in saturation
XPA pa pa VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.70 pd=50.32 ps=62.90
XPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.70 pd=50.32 ps=62.90

* output mirrors, B = 1/2
* four of the eight 6 um fingers, 5 uA per branch keeps Gm near 65 uS
XPAO OUT pa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XPBO nc pb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* long channel for output resistance
XNC nc nc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO OUT nc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* zero network
* 75 kOhm sets a mid-band gain of about 4.7, which puts the loop crossover near 1.5 MHz at standing and 11 MHz at 8 mA
XRZ OUT zc VSS sky130_fd_pr__res_high_po w=0.69 l=160
* 20 pF puts the zero near 100 kHz, and the clamp on Cc limits its wind-up
XCC zc VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* high clamp
* M3 replica at 1/95 size, mirrored against one 10 uA unit, trips where M3 would carry about 0.95 mA
XMX mx OUT mxs VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 95 times the degeneration of M3
XMXR mxs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=87
XMXS hx enl mx VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPX hx hx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPF fc hx VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNF fc NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC OUT fc ec VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink limit tracks the OTA current
XEC1 ec NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEC2 ec NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold hx high and fc low in sleep
* hx then starts at VDD on wake, so the clamp stays off while NBIAS comes up
XHXU hx enl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFCD fc ENB_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low clamp on Cc
* the clamp holds the integrator itself, so Cc can neither wind down during a long low error nor start from 0 V at power-up
* M3 replica at a quarter of its size, mirrored 32:1 against one 10 uA unit, trips where M3 would carry about 2 uA
XML hl zc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPL hl hl vx VDD sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPG gl hl vx VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XNG gl NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* brings Cc up from 0 V within a few microseconds of power-up, before the loop needs it
XMU zc gl vx VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGL gl vx sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* cut the replica current and the pull-up in sleep
* hl then starts low on wake, so the pull-up stays off while NBIAS comes up
XSX vx ENB_INT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep control
XIVP enl ENB_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVN enl ENB_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sleep preset
* fed from VHI through about 4.3 MOhm of res_high_po, about 1 uA, so the preset follows VHI and the
* resistor corner as M3's standing current does (a feed from VDD missed by up to 30 mV at the corners)
XRR0 VHI rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR1 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR2 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR3 rr3 rr4 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR4 rr4 rr5 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR5 rr5 rr6 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR6 rr6 rr7 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR7 rr7 rr8 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR8 rr8 rr9 VSS sky130_fd_pr__res_high_po w=0.35 l=425
XRR9 rr9 rep VSS sky130_fd_pr__res_high_po w=0.35 l=425
* M3 replica at 1/11 size, run at about half M3's standing current density, which offsets M3's higher drain voltage
* this sets the preset from 10 mV below to 16 mV above M3's standing gate voltage at the corners that rest VLO high
* its area keeps the mismatch sigma of the preset near 8 mV, and Cc takes microseconds to remove what is left
XRD1 rep rep reps VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
* about 8.8 kOhm, a drop close to the 9 mV across M3's own degeneration at standing
XRDR reps VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19
XSN OUT ENB_INT rep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP OUT enl rep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hoisink_ota
