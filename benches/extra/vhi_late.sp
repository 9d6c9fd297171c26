* hoisink VHI rising after VDD and EN

.include $ROOT/cells/hoisink.spice

* VDD from the start, EN at 100 ns, VHI from 0 V to the corner's level in 10 us from 5.1 us
Vhi vhi 0 PWL(0 0 5.1u 0 15.1u {vhi})
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k
Ven en_src 0 PULSE(0 {vdd} 100n 1n 1n 1 2)
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vlo) v(vhi) v(en) v(xdut.ready)
tran 2n 35u 0 2n

* check that the bias has started before VHI rises
meas tran ready_v find v(xdut.ready) at=5u
if ready_v < 0.9
  echo "error: READY is low before VHI rises"
  quit 1
end

* preset every result, a failed meas keeps its old value
let vlo_final = -1
let vlo_span = -1
let t_vhi = -1
let t_settle = -1
let vhi_at_settle = -1
let vlo_peak = -1
let above_s = -1

* final level, well after the ramp and Cc's settling
meas tran vlo_final avg v(vlo) from=34u to=35u
meas tran vlo_span pp v(vlo) from=34u to=35u
echo "final VLO $&vlo_final V, $&vlo_span V peak to peak over the last 1 us"
if abs(vlo_final - 3.3) > 0.08
  echo "error: VLO does not regulate at the end of the run"
  quit 1
end
if vlo_span > 0.005
  echo "error: VLO is still moving at the end of the run"
  quit 1
end

* time from VHI at 4.75 V until VLO stays within 20 mV of its final level
* VHI ends its ramp at exactly 4.75 V at ss_cold, so the crossing is taken 1 mV below.
meas tran t_vhi when v(vhi)=4.749 rise=1
if t_vhi < 0
  echo "error: VHI never reaches 4.75 V"
  quit 1
end
let band = abs(v(vlo) - vlo_final) - 0.02
meas tran worst max band from=5.1u to=34u
if worst < 0
  let t_settle = 5.1u
else
  meas tran t_settle when band=0 fall=last
end
if t_settle < 0
  echo "error: no time at which VLO enters its band for good"
  quit 1
end
let settle_us = (t_settle - t_vhi) * 1e6
meas tran vhi_at_settle find v(vhi) at=t_settle
if settle_us < 0
  let settle_us = 0
end

* excursion above the sleep window's top, once EN is high
meas tran vlo_peak max v(vlo) from=100n to=35u
if vlo_peak < 0
  echo "error: no peak of VLO"
  quit 1
end
let above_mv = (vlo_peak - 3.465) * 1000
if above_mv < 0
  let above_mv = 0
end
let over = v(vlo) gt 3.465
meas tran above_s integ over from=100n to=35u
if above_s < 0
  echo "error: no time above 3.465 V"
  quit 1
end
let above_ns = above_s * 1e9
echo "VHI reaches 4.75 V at $&t_vhi s, VLO stays within 20 mV from $&t_settle s, VHI then $&vhi_at_settle V"
echo "vlo_final_v = $&vlo_final"
echo "settle_us = $&settle_us"
echo "vhi_at_settle_v = $&vhi_at_settle"
echo "vlo_peak_v = $&vlo_peak"
echo "above_mv = $&above_mv"
echo "above_ns = $&above_ns"

linearize v(vlo) v(vhi) v(en)
wrdata vhi_late.txt v(vlo) v(vhi) v(en)
.endc

.end
