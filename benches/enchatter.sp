* hoisink short EN low between two bursts

.include $ROOT/cells/hoisink.spice
.include $ROOT/benches/fixture/hoisink_load.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vhi_load vhi_load 0 {vhi}
Vdd_load vdd_load 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k

* awake from 100 ns, asleep for 100 ns at 3.6 us, between the bursts
Ven en_src 0 PWL(0 0 100n 0 101n {vdd} 3.6u {vdd} 3.601u 0 3.7u 0 3.701u {vdd})
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* the burst of the main bench, then a second one from 200 ns after EN rises again
Vin in_src 0 PWL(0 {vdd} 3u {vdd} 3.0005u 0 3.1u 0 3.1005u {vdd} 3.2u {vdd} 3.2005u 0 3.3u 0 3.3005u {vdd} 3.4u {vdd} 3.4005u 0
+ 3.9u 0 3.9005u {vdd} 4.0u {vdd} 4.0005u 0 4.1u 0 4.1005u {vdd} 4.2u {vdd} 4.2005u 0 4.3u 0 4.3005u {vdd})
Rin1 in_src in1 100
Rin2 in_src in2 100
Rin3 in_src in3 100
Rin4 in_src in4 100
Xload vhi_load vlo vdd_load 0 in1 in2 in3 in4 hoisink_load

.control
set num_threads=1
save v(vlo) v(vdd) v(xdut.ready) v(xdut.xassist.on) v(xdut.xassist.win)
tran 200p 4.6u 0 200p

* READY back before the second burst
meas tran ready_v find v(xdut.ready) at=3.85u
meas tran vdd_v find v(vdd) at=3.85u
if ready_v < 0.9 * vdd_v
  echo "error: READY is not high again 150 ns after EN"
  quit 1
end

* assist activity through both bursts and the EN low between them
let assist_on = v(xdut.xassist.on) gt 0.5 * v(vdd)
let window = v(xdut.xassist.win) / v(vdd)
let burst_on_s = -1
let chatter_on_s = -1
let window_max = -1
meas tran burst_on_s integ assist_on from=2.9u to=3.55u
meas tran chatter_on_s integ assist_on from=3.55u to=4.6u
meas tran window_max max window from=3.55u to=4.6u
if chatter_on_s < -0.5
  echo "error: the assist on-time was not measured"
  quit 1
end
let burst_on_ns = burst_on_s * 1e9
let chatter_on_ns = chatter_on_s * 1e9

* VLO through the second burst
meas tran vlo_before find v(vlo) at=3.85u
meas tran vlo_low min v(vlo) from=3.85u to=4.6u
meas tran vlo_high max v(vlo) from=3.85u to=4.6u
let second_low_mv = (vlo_before - vlo_low) * 1000
let second_high_mv = (vlo_high - vlo_before) * 1000
echo "window_share = $&window_max"
echo "second_burst_high_mv = $&second_high_mv"
echo "second_burst_low_mv = $&second_low_mv"
echo "burst_on_ns = $&burst_on_ns"
echo "chatter_on_ns = $&chatter_on_ns"
.endc

.end
