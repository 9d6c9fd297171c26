* hoisink core on one load edge

* supplies
Vhi vhi 0 {vhi}
Ven en_int 0 {vdd}
Venb enb_int 0 0

* drawn core
Xstage vlo gate drive 0 en_int enb_int g2 hoisink_stage
Xsink vlo drive 0 hoisink_sink
Xdecap vlo 0 hoisink_decap

* standing source of the regulator
XRst vhi vlo 0 sky130_fd_pr__res_high_po w=2.85 l=49

* servo GATE to the level that holds VLO at 3.300 V
* The operating point settles the servo, and the 1000 s time constant freezes GATE through the transient.
Vset vset 0 3.3
Eservo servo 0 vlo vset 1000
Rservo servo gate 1G
Cservo gate 0 1u
.nodeset v(gate)=0.6 v(vlo)=3.3

* one load edge through the four fixture wires in parallel
Iedge 0 vwire PWL(0 0 20n 0 20.5n 8m 22n 8m 22.5n 4m 42n 4m 42.5n 0)
Rwire vwire vlo 5
Cwire vwire 0 200f

.control
set num_threads=1
save v(vlo) v(gate) v(g2)
tran 10p 150n

meas tran vlo_pre find v(vlo) at=19n
meas tran vlo_peak max v(vlo) from=20n to=150n
meas tran gate_v find v(gate) at=19n
meas tran g2_pre find v(g2) at=19n
meas tran g2_peak max v(g2) from=20n to=150n
let rise_mv = (vlo_peak - vlo_pre) * 1000
let g2_rise_mv = (g2_peak - g2_pre) * 1000
echo "vlo_pre_v = $&vlo_pre"
echo "gate_v = $&gate_v"
echo "g2_rise_mv = $&g2_rise_mv"
echo "rise_mv = $&rise_mv"
.endc

.end
