* hoisink level-shifting output stage

.subckt hoisink_stage VLO GATE DRIVE VSS EN_INT ENB_INT G2

* level shifter
* weak inversion at its 21 uA standing current, and 0.18 mA carries an 8 mA sink at tt
XM3 G2 GATE S3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* source degeneration, 420 ohm takes M3's gm down by a tenth at standing and by half at 8 mA
* this narrows the rise of the loop gain with load, which sets the margin at 8 mA
XRS3 S3 S3B VSS sky130_fd_pr__res_high_po w=2.85 l=2.9
* sleep switch, under 10 mV at 0.2 mA
XMEN S3B EN_INT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.0 ps=36.0
* diode, 1.2 times M2's width, which cut the undershoot at the fast corners and raised the 8 mA margin
* M2 still carries more at standing, because its drain sits about 1.4 V lower
XM1 G2 G2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* G2 hold
* 26 pF holds G2 through the 22 ns pulse against the M1 diode, so the local path lasts the whole edge
XCG2_1 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XCG2_2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XCG2_3 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XCG2_4 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=46 l=46
* a third of the hold capacitance returns to ENB_INT instead of VSS
* its fall at wake-up kicks G2 down from VLO, where it sleeps, by about 0.55 V, which stops short of its standing
* level at every corner, and the assist's floor pull-down brings it the rest of the way
XCG2_5 G2 ENB_INT sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XCG2_6 G2 ENB_INT sky130_fd_pr__cap_mim_m3_1 w=46 l=46

* M2
* weak inversion at standing, so that a rise of VLO with G2 held fires the PNPs within the pulse
XM2 DRIVE G2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends hoisink_stage
