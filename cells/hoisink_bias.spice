* hoisink bias generator

.subckt hoisink_bias VDD VSS EN NBIAS EN_INT ENB_INT READY

* enable input buffers
* FO4 unit inverters, a few fF on the 1 kOhm EN source
XI1P enb_local EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N enb_local EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P en_local enb_local VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N en_local enb_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
* twice the FO4 unit into 200 fF, 0.5 ns from EN at tt (FO4 66 ps)
XI3P EN_INT enb_local VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3N EN_INT enb_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4P ENB_INT en_local VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI4N ENB_INT en_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta-multiplier core
* 1:1 PMOS mirror at 0.63 uA/um, gm/ID about 12 and VSG 1.13 V in the pfet_01v8 L=1 table
* (1.24 V at ss_cold), which leaves XMN2 0.47 V of drain at 1.71 V
XMP1 NBIAS pbias VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NBIAS diode, the unit the OTA mirrors, gm/ID 13 and VGS 0.71 V at tt
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of XMN1 give K = 4
XMN2A pbias NBIAS degen VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B pbias NBIAS degen VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C pbias NBIAS degen VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D pbias NBIAS degen VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.0 kOhm, sets 10 uA at tt (7.1 at ss_cold, 14.8 at ff_hot)
XR1 degen VSS VSS sky130_fd_pr__res_high_po W=0.69 L=14

* sleep clamps
XMC1 NBIAS enb_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 pbias en_local VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* started detector
* copy of the NBIAS diode against a fixed pull-up of 1.0 to 1.9 uA, so sense stays high until
* the core runs and falls to a few mV once it does
XMD1 sense NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 sense VSS VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up kick
* pulls pbias down while sense is high and EN is asserted, off once the core runs
XMS1 pbias sense kick_tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 kick_tail en_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready output
* NOR of sense and enb_local with its pull-up starved by a copy of the core PMOS, so ready_raw
* needs real core current to rise, also while VDD is still too low for the logic to resolve
XRP0 ready_top pbias VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP1 ready_mid sense ready_top VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 ready_raw enb_local ready_mid VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 ready_raw sense VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN2 ready_raw enb_local VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* always-on sink of about 2 uA holds ready_raw low while the core is dead
XRN3 ready_raw VDD ready_sink VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN4 ready_sink VDD VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 34 fF, so the supply ramp cannot lift ready_raw through junction capacitance
XCR ready_raw VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ready buffer
XRB1P ready_b ready_raw VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1N ready_b ready_raw VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB2P READY ready_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB2N READY ready_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends hoisink_bias
