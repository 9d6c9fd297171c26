* hoisink static regulation

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k
Ven en_src 0 PULSE(0 {vdd} 50n 1n 1n 1 2)
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* DC sink load, 4 mA from 5 us, read 9.6 us later once Cc has settled
Iload 0 vlo PWL(0 0 5u 0 5.2u 4m)

.control
set num_threads=1
save v(vlo) v(xdut.ready)
tran 2n 15u 0 5n
meas tran ready_v find v(xdut.ready) at=4.5u
if ready_v < 0.9
  echo "error: READY is low, the bias did not start"
  quit 1
end
meas tran vlo_0ma avg v(vlo) from=4.6u to=4.9u
meas tran vlo_4ma avg v(vlo) from=14.6u to=14.9u
meas tran vlo_0ma_drift pp v(vlo) from=4.0u to=4.9u
echo "vlo_0ma = $&vlo_0ma"
echo "vlo_4ma = $&vlo_4ma"
.endc

.end
