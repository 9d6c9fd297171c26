* hoisink wake-up after a long sleep

.include $ROOT/cells/hoisink.spice
.include $ROOT/benches/fixture/hoisink_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* simulator gmin, and G2 started from the sleeping operating point (0) or at VLO (1)
.param gmin=1e-12
.param g2_at_vlo=0
.param g2_start=0
.param en_awake=0
.csparam gmin=gmin
.csparam g2_at_vlo=g2_at_vlo
.csparam en_awake=en_awake

* supplies through 0.5 ohm, reference through 1 kOhm
Vhi vhi_src 0 {vhi}
Rhi vhi_src vhi 0.5
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 1.2
Rref vref_src vref 1k

* EN from a 0.4 ns edge at 200 ns through two kit inverters
Ven en_src 0 PWL(0 {en_awake * vdd} 200n {en_awake * vdd} 200.4n {vdd})
Ren en_src en_in 100
Xinv1 en_in 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
Xinv2 en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

Xdut vhi vlo vdd 0 vref en hoisink

* four level shifters, quiet with their latches reset
* Their latches are bistable, and a plain operating point, which ignores .ic, has left them at their metastable
* point, where the drivers lift VLO by 70 mV. The plain operating points therefore feed them from VHI through
* 1 GOhm, and the transient, whose operating point applies .ic, through 1 mOhm.
.param r_load=1e-3
Rload vhi vhi_load {r_load}
Xload vhi_load vlo vdd 0 0 0 0 0 hoisink_load
.ic v(xload.xls1.qb)={vhi} v(xload.xls2.qb)={vhi} v(xload.xls3.qb)={vhi} v(xload.xls4.qb)={vhi}
.ic v(xdut.g2)={g2_start}

.control
set num_threads=1
echo "gmin = $&gmin S"

* awake and sleeping operating points, the load fixture unpowered
* every reset reloads the netlist's options, so gmin is set again after each one
* the awake level is kept in a variable, because the vectors of one plot are out of reach in the next
alterparam r_load=1e9
foreach awake 1 0
  alterparam en_awake=$awake
  reset
  option gmin=$&gmin
  op

  if $awake > 0.5
    let vlo_awake = v(vlo)
    let ready_awake = v(xdut.ready) / v(vdd)
    set vlo_awake = $&vlo_awake
    echo "awake operating point: VLO $&vlo_awake V, READY $&ready_awake of VDD"
    if ready_awake < 0.9
      echo "error: the bias has not started in the awake operating point"
      quit 1
    end
  end
end

* G2 where the run starts it, from the sleeping operating point
let vlo_sleep = v(vlo)
let g2_sleep = v(xdut.g2)
if g2_at_vlo > 0.5
  let g2_ic = vlo_sleep
else
  let g2_ic = g2_sleep
end
let g2_gap_op = vlo_sleep - g2_sleep
if vlo_sleep < 0.6 * v(vhi)
  echo "error: the sleeping operating point lies below the sleep path's rest"
  quit 1
end
echo "sleeping operating point: VLO $&vlo_sleep V, G2 $&g2_gap_op V below it, started at $&g2_ic V"
alterparam g2_start=$&g2_ic
alterparam r_load=1e-3
reset
option gmin=$&gmin

save v(vlo) v(en) v(vdd) v(xdut.g2) v(xdut.ready)
tran 1n 5.2u 0 1n

* G2 and VLO just before EN
let en_share = v(en) / v(vdd)
meas tran t_en when en_share=0.5 rise=1
meas tran vlo_rest find v(vlo) at=199n
meas tran g2_rest find v(xdut.g2) at=199n
let g2_gap_v = vlo_rest - g2_rest
echo "g2_gap_v = $&g2_gap_v"

* last exit from the 20 mV band around the awake level
let band = abs(v(vlo) - $vlo_awake) - 0.02
meas tran worst max band from=200n to=5.2u
if worst < 0
  let settle_ns = 0
else
  meas tran t_settle when band=0 fall=last
  let settle_ns = (t_settle - t_en) * 1e9
end

* the run ends near the awake level, or the reference is not the run's settled level
meas tran vlo_end avg v(vlo) from=5.0u to=5.2u
let end_err_mv = (vlo_end - $vlo_awake) * 1000
meas tran vlo_peak max v(vlo) from=200n to=5.2u
meas tran vlo_dip min v(vlo) from=200n to=5.2u
let rise_mv = (vlo_peak - $vlo_awake) * 1000
let dip_mv = ($vlo_awake - vlo_dip) * 1000
echo "VLO rests $&vlo_rest V, ends $&end_err_mv mV from the awake level, peak $&rise_mv mV above it, dip $&dip_mv mV below it"
if abs(end_err_mv) > 10
  echo "error: VLO at the end of the run is more than 10 mV from the awake operating point"
  quit 1
end
echo "wake_rise_mv = $&rise_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
