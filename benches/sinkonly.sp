* hoisink pin current across the static window

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k
Ven en_src 0 PULSE(0 {vdd} 50n 1n 1n 1 2)
Ren en_src en 1k

Xdut vhi vlo vdd 0 vref en hoisink

* hold VLO through 10 ohm, settle at 3.30 V, then ramp from 3.22 to 3.38 V over 20 us
* at 8 mV/us the decap carries 2.4 uA, well below the figure
Vforce force 0 PWL(0 3.3 3u 3.3 4u 3.22 24u 3.38 25u 3.38)
Rforce force vlo 10

.control
set num_threads=1
save v(vlo) v(force) v(xdut.ready)
tran 5n 25u 0 10n
meas tran ready_v find v(xdut.ready) at=3u
if ready_v < 0.9
  echo "error: READY is low, the bias did not start"
  quit 1
end

* current out of the pin is the current into the 10 ohm resistor from VLO
let pin_out = (v(vlo) - v(force)) / 10
meas tran push_a max pin_out from=4.2u to=24u
meas tran sink_a min pin_out from=4.2u to=24u
let push_ua = push_a * 1e6
let sink_ua = -sink_a * 1e6
echo "push_ua = $&push_ua"
echo "largest sink in the window: $&sink_ua uA"
.endc

.end
