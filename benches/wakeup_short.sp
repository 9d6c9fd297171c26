* hoisink wake-up after a short sleep

.include $ROOT/cells/hoisink.spice
.include $ROOT/benches/fixture/hoisink_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* length of the EN low
.param t_sleep=1e-6
.param t_fall=1e-6
.csparam t_sleep={t_sleep}
.csparam t_fall={t_fall}

* supplies through 0.5 ohm, reference through 1 kOhm
Vhi vhi_src 0 {vhi}
Rhi vhi_src vhi 0.5
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 1.2
Rref vref_src vref 1k

* EN high from the start, low for t_sleep, from 0.4 ns edges through two kit inverters
Ven en_src 0 PWL(0 {vdd} {t_fall} {vdd} {t_fall + 0.4n} 0 {t_fall + t_sleep} 0 {t_fall + t_sleep + 0.4n} {vdd})
Ren en_src en_in 100
Xinv1 en_in 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
Xinv2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

Xdut vhi vlo vdd 0 vref en hoisink

* four level shifters, quiet with their latches reset
* The latches are bistable, so the transient's operating point sets them with .ic.
Xload vhi vlo vdd 0 0 0 0 0 hoisink_load
.ic v(xload.xls1.qb)={vhi} v(xload.xls2.qb)={vhi} v(xload.xls3.qb)={vhi} v(xload.xls4.qb)={vhi}

.control
set num_threads=1
save v(vlo) v(en) v(vdd) v(xdut.g2) v(xdut.ready)
let t_rise = t_fall + t_sleep
let t_stop = t_rise + 3u
tran 0.2n $&t_stop 0 0.2n

* the awake level, regulating before EN falls
meas tran vlo_awake avg v(vlo) from=0.5u to=0.99u
meas tran vlo_start find v(vlo) at=0.5u
let drift_mv = (vlo_awake - vlo_start) * 1000
echo "awake level: $&vlo_awake V, drift before EN falls $&drift_mv mV"
if abs(drift_mv) > 1
  echo "error: VLO is not settled before EN falls"
  quit 1
end

* EN rising after the sleep, and G2 and VLO just before
let en_share = v(en) / v(vdd)
let t_probe = t_rise - 1n
meas tran t_en when en_share=0.5 rise=1
meas tran vlo_at_en find v(vlo) at=$&t_probe
meas tran g2_at_en find v(xdut.g2) at=$&t_probe
let g2_gap_v = vlo_at_en - g2_at_en
let en_rest_mv = (vlo_at_en - vlo_awake) * 1000
echo "g2_gap_v = $&g2_gap_v"
echo "en_rest_mv = $&en_rest_mv"

* last exit from the 20 mV band around the awake level
let band = abs(v(vlo) - vlo_awake) - 0.02
meas tran worst max band from=$&t_rise to=$&t_stop
if worst < 0
  let settle_ns = 0
else
  meas tran t_settle when band=0 fall=last
  let settle_ns = (t_settle - t_en) * 1e9
end

* the run ends near the awake level, or the reference is not the run's settled level
let t_end = t_stop - 0.2u
meas tran vlo_end avg v(vlo) from=$&t_end to=$&t_stop
let end_err_mv = (vlo_end - vlo_awake) * 1000
meas tran vlo_peak max v(vlo) from=$&t_rise to=$&t_stop
let rise_mv = (vlo_peak - vlo_awake) * 1000
echo "VLO ends $&end_err_mv mV from the awake level"
if abs(end_err_mv) > 10
  echo "error: VLO at the end of the run is more than 10 mV from the awake level"
  quit 1
end
echo "wake_rise_mv = $&rise_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
