* hoisink EN falling in the middle of a burst

.include $ROOT/cells/hoisink.spice
.include $ROOT/benches/fixture/hoisink_load.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vhi_load vhi_load 0 {vhi}
Vdd_load vdd_load 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k

* awake from 100 ns, asleep again at 3.25 us, in the middle of the burst
Ven en_src 0 PWL(0 0 100n 0 101n {vdd} 3.25u {vdd} 3.251u 0)
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* the burst of the main bench, falling at 3.0, 3.2 and 3.4 us, rising at 3.1 and 3.3 us
Vin in_src 0 PWL(0 {vdd} 3u {vdd} 3.0005u 0 3.1u 0 3.1005u {vdd} 3.2u {vdd} 3.2005u 0 3.3u 0 3.3005u {vdd} 3.4u {vdd} 3.4005u 0)
Rin1 in_src in1 100
Rin2 in_src in2 100
Rin3 in_src in3 100
Rin4 in_src in4 100
Xload vhi_load vlo vdd_load 0 in1 in2 in3 in4 hoisink_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vlo) v(in1) v(en)
tran 1n 100u 0 1n

* preset every result, a failed meas keeps its old value
let vlo_before = -1
let vlo_peak = -1
let t_back = -1
let vlo_end = -1
meas tran vlo_before find v(vlo) at=3.24u
meas tran vlo_peak max v(vlo) from=3.25u to=10u
* the sleep window is 3.300 to 3.465 V, entered from above
meas tran t_back when v(vlo)=3.465 fall=last
meas tran vlo_end find v(vlo) at=99u
if vlo_before < 0
  echo "error: no VLO before EN falls"
  quit 1
end
if vlo_peak < 0
  echo "error: no VLO peak after EN falls"
  quit 1
end
if vlo_end < 0
  echo "error: no VLO at the end of the run"
  quit 1
end

* report, a return that never happened reads 1e6 us
let rise_mv = (vlo_peak - vlo_before) * 1000
* a crossing before EN fell, or a rest above the window, is no return
let return_us = 1e6
if t_back > 3.25u
  if vlo_end < 3.465
    let return_us = (t_back - 3.25u) * 1e6
  end
end
echo "vlo_before_v = $&vlo_before"
echo "vlo_peak_v = $&vlo_peak"
echo "rise_mv = $&rise_mv"
echo "return_us = $&return_us"
echo "vlo_end_v = $&vlo_end"
linearize v(vlo) v(in1) v(en)
wrdata en_midburst.txt v(vlo) v(in1) v(en)
.endc

.end
