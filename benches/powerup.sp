* hoisink power-up with EN high

.include $ROOT/cells/hoisink.spice

* both supplies ramp from zero over 1 us, EN follows VDD
Vhi vhi 0 PWL(0 0 1u {vhi})
Vdd vdd 0 PWL(0 0 1u {vdd})
Vref vref_src 0 PWL(0 0 1u 1.2)
Rref vref_src vref 1k
Ren vdd en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* one edge of the level shifters at 10 us, 8 mA for 2 ns then 4 mA for 20 ns
Iedge 0 vlo PWL(0 0 10u 0 10.0005u 8m 10.002u 8m 10.0025u 4m 10.022u 4m 10.0225u 0)

.control
set num_threads=1
save v(vlo) v(vdd) v(xdut.ready)
tran 2n 10.5u 0 2n
meas tran ready_v find v(xdut.ready) at=9.9u
meas tran vdd_v find v(vdd) at=9.9u
let ready_end = ready_v / vdd_v
meas tran vlo_end avg v(vlo) from=9.8u to=9.95u
let vlo_err_mv = abs(vlo_end - 3.3) * 1000
meas tran vlo_before find v(vlo) at=9.99u
meas tran vlo_peak max v(vlo) from=10u to=10.1u
let edge_mv = (vlo_peak - vlo_before) * 1000
echo "READY after the ramp: $&ready_end of VDD, VLO $&vlo_end V, load edge peak $&edge_mv mV"
if ready_end < 0.9
  echo "error: READY is not high after the supply ramp"
  quit 1
end
if edge_mv > 250
  echo "error: a load edge after the supply ramp rises VLO by more than 250 mV"
  quit 1
end
echo "start_edge_mv = $&edge_mv"
echo "vlo_err_mv = $&vlo_err_mv"
.endc

.end
