* hoisink bursts longer than the specification's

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

* four level shifters switching at 5 MHz for burst_us from 3.0 us, with the main bench's 0.5 ns edges
* IN is high until the burst so that the first edge resets every latch, and rests low after its last fall.
* The pulse train gives the low halves and returns high after its last pulse, so a series step takes IN low
* at the burst's end.
Vburst in_train 0 PULSE({vdd} 0 3u 0.5n 0.5n 99.5n 200n {floor(burst_us / 0.2 + 0.5)})
Vend in_src in_train PWL(0 0 {3u + burst_us * 1u} 0 {3.0005u + burst_us * 1u} {-vdd})
Rin1 in_src in1 100
Rin2 in_src in2 100
Rin3 in_src in3 100
Rin4 in_src in4 100
Xload vhi_load vlo vdd_load 0 in1 in2 in3 in4 hoisink_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vlo) v(in1) v(vdd_load) v(xdut.ready)
tran 100p 6.0u 0 100p

* count the edges of IN and check the burst's length
let in_share = v(in1) / v(vdd_load)
let first_rise = -1
let last_rise = -1
let last_fall = -1
meas tran first_rise when in_share=0.5 rise=1
meas tran last_rise when in_share=0.5 rise=last
meas tran last_fall when in_share=0.5 fall=last
if first_rise < 0
  echo "error: IN never rises"
  quit 1
end
if last_fall < last_rise
  echo "error: IN does not rest low after the burst"
  quit 1
end
let burst_length_us = (last_fall - 3u) * 1e6
echo "burst: first rise $&first_rise s, last rise $&last_rise s, last fall $&last_fall s"

* check that the bias has started before the burst
let ready_v = -1
meas tran ready_v find v(xdut.ready) at=2.9u
if ready_v < 0.9
  echo "error: READY is low before the burst"
  quit 1
end

* drift of the settled level, 10 ns before the first and the last rising edge
let vlo_first = -1
let vlo_last = -1
meas tran vlo_first find v(vlo) at=first_rise-10n
meas tran vlo_last find v(vlo) at=last_rise-10n
if vlo_first < 0
  echo "error: no VLO before the first rising edge"
  quit 1
end
if vlo_last < 0
  echo "error: no VLO before the last rising edge"
  quit 1
end
let drift_mv = (vlo_last - vlo_first) * 1000

* VLO 1 us after the burst
let vlo_after = -1
meas tran vlo_after find v(vlo) at=last_fall+0.9u
if vlo_after < 0
  echo "error: no VLO after the burst"
  quit 1
end
echo "burst_length_us = $&burst_length_us"
echo "drift_mv = $&drift_mv"
echo "vlo_after_v = $&vlo_after"

linearize v(vlo) v(in1)
wrdata long_burst_wave.txt v(vlo) v(in1)
.endc

.end
