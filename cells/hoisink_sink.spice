* hoisink mirror and bipolar sink

.subckt hoisink_sink VLO DRIVE VSS

* 1:8 mirror, nine unit devices
XM4 DRIVE DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  ; unit device, L=1 keeps DIBL from skewing the 1:8 ratio at 3 V of drain difference
XM5_1 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  ; eight units
XM5_2 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_3 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_4 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_5 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_6 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_7 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XM5_8 B DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* base resistor
XR4 VLO B VSS sky130_fd_pr__res_high_po w=2.85 l=10  ; about 1.3 kOhm, PNPs fire above about 0.55 mA in M5, which keeps the burst overshoot under 150 mV at the fast corners, and the base still empties before VLO undershoots 20 mV

* substrate PNP array
XQ1 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40  ; 16 devices, whose smaller base charge empties soon after an edge with the longer R4 and leaves the inner loop its margin at 8 mA, ss and 125 C
XQ2 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ10 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ11 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ12 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ13 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ14 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ15 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ16 VSS B VLO sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends hoisink_sink
