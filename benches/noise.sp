* hoisink VLO noise

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_src 0 DC 1.2 AC 1
Rref vref_src vref 1k

Xdut vhi vlo vdd 0 vref en hoisink

.nodeset v(xdut.nbias)=0.65

.control
set num_threads=1
op
let ready_v = v(xdut.ready)
let vlo_v = v(vlo)
echo "operating point: VLO $&vlo_v V, READY $&ready_v V"
if ready_v < 0.9
  echo "error: the bias did not start in the operating point"
  quit 1
end

* output noise from 10 kHz to 10 MHz, integrated by the analysis
noise v(vlo) vref dec 20 10k 10meg
setplot noise2
let vlo_uvrms = onoise_total * 1e6
echo "vlo_uvrms = $&vlo_uvrms"
.endc

.end
