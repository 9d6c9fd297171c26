* hoisink level-shifting output stage

.subckt hoisink_stage VLO GATE DRIVE VSS EN_INT

* level shifter
XM3 G2 GATE S3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  ; 20 uA standing near 0.9 V, 400 uA at full OTA swing
XMEN S3 EN_INT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.0 ps=36.0  ; cuts M3 in sleep, under 10 mV drop at 400 uA
XM1 G2 G2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; diode, well at VLO to avoid body effect

* G2 hold
XCG2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  ; 3.6 pF, G2 pole well above crossover, still holds G2 through a VLO edge

* M2, N = 1.5
XM2 DRIVE G2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58  ; 1.5 times M1 keeps the standing sink near 300 uA

.ends hoisink_stage
