* hoisink divider, sleep path and standing source

.subckt hoisink_divider VHI VLO FB FBA VSS READY EN_INT

* feedback divider, 7:4 units of 37.8k for a 1.2/3.3 ratio
XR1_1 VLO r1__1 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3  ; unit resistor, 0.69 um wide so that R1/R2 mismatch stays near 5 mV at VLO
XR1_2 r1__1 r1__2 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR1_3 r1__2 r1__3 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR1_4 r1__3 r1__4 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR1_5 r1__4 r1__5 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR1_6 r1__5 r1__6 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR1_7 r1__6 FB VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR2_1 FB r2__1 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3  ; same unit as R1 for ratio tracking
XR2_2 r2__1 r2__2 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR2_3 r2__2 r2__3 VSS sky130_fd_pr__res_high_po w=0.69 l=79.3
XR2_4 r2__3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=79.3

* feed-forward across R1, zero near 6 MHz
XCFF VLO FB sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 0.1 pF, a larger one lifts the loop gain at 10 to 20 MHz and costs the margin at 8 mA

* sleep path, rests VLO at 0.693 of VHI
XR3_1 VHI r3__1 VSS sky130_fd_pr__res_high_po w=0.69 l=77.3  ; five units for (R1+R2)/(R1+R2+R3) = 0.693, 3.29 V at 4.75 V, which spares the wake-up a rise of 10 mV there
XR3_2 r3__1 r3__2 VSS sky130_fd_pr__res_high_po w=0.69 l=77.3
XR3_3 r3__2 r3__3 VSS sky130_fd_pr__res_high_po w=0.69 l=77.3
XR3_4 r3__3 r3__4 VSS sky130_fd_pr__res_high_po w=0.69 l=77.3
XR3_5 r3__4 VLO VSS sky130_fd_pr__res_high_po w=0.69 l=77.3

* standing source, on once READY is high
XMSW VHI SWG NS VHI sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=22.32 ps=22.32  ; wide switch, under 5 percent of the standing drop
XRST NS VLO VSS sky130_fd_pr__res_high_po w=2.85 l=47.4  ; 5.5k sets 310 uA from 1.7 V headroom, 20 uA of it for the assist sense
XMPD SWG READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pulls the switch gate to VSS, 1.8 V drive is enough
XRPU_1 VHI rpu__1 VSS sky130_fd_pr__res_high_po w=0.35 l=100  ; 500k pull-up holds the switch off, 10 uA while on
XRPU_2 rpu__1 rpu__2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPU_3 rpu__2 rpu__3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPU_4 rpu__3 rpu__4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPU_5 rpu__4 SWG VSS sky130_fd_pr__res_high_po w=0.35 l=100

* wake-up assist sense, on from EN
* its own string keeps the OTA's charge kick on FB at wake-up out of the comparator
* it switches on with EN, not READY, so that FBA has settled over the bias start-up before the assist's window opens
* 5 of 14 units put FBA at VREF when VLO stands about 55 mV above 3.30 V
XMSA sa SWA VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; wide, because at 4 um its drop at 20 uA raised the threshold by about 20 mV
XMPA SWA EN_INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; pulls the sense switch's gate to VSS from EN
XRPA_1 VHI rpa__1 VSS sky130_fd_pr__res_high_po w=0.35 l=100  ; 500k pull-up holds the sense switch off, 10 uA while awake
XRPA_2 rpa__1 rpa__2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPA_3 rpa__2 rpa__3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPA_4 rpa__3 rpa__4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPA_5 rpa__4 SWA VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRA_1 sa ra__1 VSS sky130_fd_pr__res_high_po w=0.69 l=25  ; 12k units, 20 uA while awake and about 38k at FBA, so that FBA settles within the bias start-up
XRA_2 ra__1 ra__2 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_3 ra__2 ra__3 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_4 ra__3 ra__4 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_5 ra__4 ra__5 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_6 ra__5 ra__6 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_7 ra__6 ra__7 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_8 ra__7 ra__8 VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRA_9 ra__8 FBA VSS sky130_fd_pr__res_high_po w=0.69 l=25
XRB_1 FBA rb__1 VSS sky130_fd_pr__res_high_po w=0.69 l=25.3  ; 1.2 percent longer, which sets the threshold about 25 mV lower than 5 of 14 equal units
XRB_2 rb__1 rb__2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.3
XRB_3 rb__2 rb__3 VSS sky130_fd_pr__res_high_po w=0.69 l=25.3
XRB_4 rb__3 rb__4 VSS sky130_fd_pr__res_high_po w=0.69 l=25.3
XRB_5 rb__4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=25.3
XCFA sa FBA sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3  ; feed-forward across the upper units, matched to the gate and plates at FBA, so that FBA settles without overshoot when the string switches on
XCFL VLO FBA sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; from VLO, which does not step at switch-on, so that FBA leads a falling VLO by a few ns against the comparator's delay

.ends hoisink_divider
