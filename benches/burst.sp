* hoisink burst at the VLO pin

.include $ROOT/cells/hoisink.spice
.include $ROOT/benches/fixture/hoisink_load.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vhi_load vhi_load 0 {vhi}
Vdd_load vdd_load 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k

* enable from sleep at 100 ns
Ven en_src 0 PULSE(0 {vdd} 100n 1n 1n 1 2)
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* four level shifters, IN high until the burst so that the first edge resets every latch
* falls at 3.0, 3.2 and 3.4 us, rises at 3.1 and 3.3 us, then rests low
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
save v(vlo) v(in1) v(vhi) v(vdd) v(xdut.ready) i(vhi) i(vdd)
tran 100p 4.0u 0 100p

* regulator supply power over the burst, load supplies excluded
meas tran ihi avg i(vhi) from=3.0u to=3.5u
meas tran idd avg i(vdd) from=3.0u to=3.5u
meas tran vhi_v avg v(vhi) from=3.0u to=3.5u
meas tran vdd_v avg v(vdd) from=3.0u to=3.5u
let power_mw = -(ihi * vhi_v + idd * vdd_v) * 1000
echo "power_mw = $&power_mw"
meas tran ready_v find v(xdut.ready) at=2.9u
echo "ready_v = $&ready_v"

linearize v(vlo) v(in1)
wrdata burst_wave.txt v(vlo) v(in1)
.endc

.end
