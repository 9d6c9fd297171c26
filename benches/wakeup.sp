* hoisink wake-up from sleep

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Ven en_src 0 PULSE(0 {vdd} 100n 1n 1n 1 2)

* copy a wakes with no load, copy b takes a load edge 200 ns after EN
Rref_a vref_src vref_a 1k
Ren_a en_src en_a 1k
Xa vhi vlo_a vdd 0 vref_a en_a hoisink
Rref_b vref_src vref_b 1k
Ren_b en_src en_b 1k
Xb vhi vlo_b vdd 0 vref_b en_b hoisink

* one edge of the level shifters, 8 mA for 2 ns then 4 mA for 20 ns
Iedge 0 vlo_b PWL(0 0 300.5n 0 301n 8m 303n 8m 303.5n 4m 323n 4m 323.5n 0)

.control
set num_threads=1
save v(vlo_a) v(vlo_b) v(en_a) v(xb.ready) v(vdd) v(xa.xassist.on) v(xa.xassist.win) v(xb.xassist.on)
tran 1n 8u 0 1n

* VLO 7.8 us after EN is the reference
* Cc settles with a time constant near 1.5 us, so an earlier reference would hide a preset error of the OTA
let en_share = v(en_a) / v(vdd)
let ready_share = v(xb.ready) / v(vdd)
meas tran t_en when en_share=0.5 rise=1
meas tran vlo_rest find v(vlo_a) at=99n
meas tran vlo_final find v(vlo_a) at=7.9u
let band = abs(v(vlo_a) - vlo_final) - 0.02
meas tran worst max band from=100n to=7.9u
if worst < 0
  let settle_ns = 0
else
  meas tran t_settle when band=0 fall=last
  let settle_ns = (t_settle - t_en) * 1e9
end

* READY high at 200 ns, and the edge absorbed within the overshoot limit
meas tran ready_200 find ready_share at=300n
meas tran vlo_before find v(vlo_b) at=300n
meas tran vlo_peak max v(vlo_b) from=300n to=400n
let edge_mv = (vlo_peak - vlo_before) * 1000
echo "rest before EN: $&vlo_rest V, reference 7.8 us after EN: $&vlo_final V"
echo "READY 200 ns after EN: $&ready_200 of VDD, load edge peak: $&edge_mv mV"
if ready_200 < 0.9
  echo "error: READY is not high 200 ns after EN"
  quit 1
end
if edge_mv > 250
  echo "error: the load edge 200 ns after EN rises VLO by more than 250 mV"
  quit 1
end
* assist activity, copy a through the wake-up and copy b through its load edge
let assist_on_a = v(xa.xassist.on) gt 0.5 * v(vdd)
let assist_on_b = v(xb.xassist.on) / v(vdd)
let window_a = v(xa.xassist.win) / v(vdd)
let assist_on_s = -1
let window_end = -1
let assist_edge = -1
meas tran assist_on_s integ assist_on_a from=0 to=1u
meas tran window_end when window_a=0.5 fall=1
meas tran assist_edge max assist_on_b from=295n to=400n
if window_end < 0
  echo "error: the assist window did not close within the run"
  quit 1
end
if assist_on_s < -0.5
  echo "error: the assist on-time was not measured"
  quit 1
end
let assist_on_ns = assist_on_s * 1e9
let assist_window_ns = (window_end - t_en) * 1e9
echo "assist_on_ns = $&assist_on_ns"
echo "assist_window_ns = $&assist_window_ns"
echo "assist_edge_share = $&assist_edge"
echo "wake_edge_mv = $&edge_mv"
echo "settle_ns = $&settle_ns"

* write VLO and EN of the copy without load
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt v(vlo_a) v(en_a)
.endc

.end
