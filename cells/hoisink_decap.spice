* hoisink output decoupling

.subckt hoisink_decap VLO VSS
XC1 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165  ; 165 units of 1.82 pF give 300 pF at tt
.ends hoisink_decap
