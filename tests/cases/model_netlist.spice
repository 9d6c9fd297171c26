* netlist for tests/test_model.py
.subckt hoisink_stage VLO GATE DRIVE VSS EN_INT ENB_INT
X4 g2 ENB_INT sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X8 g2 VSS sky130_fd_pr__cap_mim_m3_1
+ l=40 w=40
X9 VSS g2 sky130_fd_pr__cap_mim_m3_1 w=20 l=10 m=3 ; three smaller units
Cw17 VLO g2 2e-14
Cw18 VSS g2 5f
Cw19 VSS s3 7f
X2 DRIVE g2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends hoisink_stage

.subckt hoisink_decap VLO VSS
XC1 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
.ends hoisink_decap

.subckt hoisink VHI VLO VDD VSS VREF EN
Xsink VLO drive VSS hoisink_sink
Cw_out out VSS 30f
Cw_fb fb VSS 20f
Cw_drive drive VSS 100f
.ends hoisink
