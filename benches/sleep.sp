* hoisink sleep rest and current

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Vref vref_src 0 1.2
Ven en_src 0 0

* copy a sleeps from its operating point, copy b runs and then goes to sleep at 1 us
Rref_a vref_src vref_a 1k
Ren_a en_src en_a 1k
Xa vhi_a vlo_a vdd_a 0 vref_a en_a hoisink
Vhi_a vhi vhi_a 0
Vdd_a vdd vdd_a 0
Rref_b vref_src vref_b 1k
Venb en_b_src 0 PULSE({vdd} 0 1u 1n 1n 1 2)
Ren_b en_b_src en_b 1k
Xb vhi vlo_b vdd 0 vref_b en_b hoisink

.control
set num_threads=1
save v(vlo_a) i(vhi_a) i(vdd_a) v(xa.nbias) v(xa.ready) v(xb.nbias) v(xb.ready) v(vlo_b)
tran 5n 20u 0 20n

* bias of copy b started, then stopped
meas tran ready_on find v(xb.ready) at=0.95u
meas tran nbias_on find v(xb.nbias) at=0.95u
meas tran ready_off find v(xb.ready) at=19u
meas tran nbias_off find v(xb.nbias) at=19u
echo "copy b: READY $&ready_on V and NBIAS $&nbias_on V before EN falls, $&ready_off V and $&nbias_off V after"
if ready_on < 0.9
  echo "error: the bias of copy b did not start"
  quit 1
end

* sleep figures of copy a
meas tran nbias_a max v(xa.nbias) from=10u to=20u
meas tran ready_a max v(xa.ready) from=10u to=20u
meas tran vlo_rest avg v(vlo_a) from=10u to=20u
meas tran ihi avg i(vhi_a) from=10u to=20u
meas tran idd avg i(vdd_a) from=10u to=20u
let supply_ua = (ihi + idd) * 1e6
echo "copy a: NBIAS at most $&nbias_a V, READY at most $&ready_a V"
if nbias_a > 0.2
  echo "error: the bias of copy a runs in sleep"
  quit 1
end
echo "vlo = $&vlo_rest"
echo "supply_ua = $&supply_ua"
.endc

.end
