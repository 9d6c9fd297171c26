* hoisink VLO noise

.include $ROOT/cells/hoisink.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_src 0 DC 1.2 AC 1
* Rref is a fixture, and noisy=0 keeps its noise out of the regulator's figure
Rref vref_src vref 1k noisy=0

Xdut vhi vlo vdd 0 vref en hoisink

.nodeset v(xdut.nbias)=0.65

* vlo_uvrms, the row's figure, is the total of the positive noise terms only. The kit gives a
* fully-on nfet_g5v0d10v5 negative channel noise, which would lower the total, so every negative
* term is listed and removed. vlo_raw_uvrms is the total as ngspice integrates it.

.control
set num_threads=1

* check that the bias has started
op
let ready_v = v(xdut.ready)
let vlo_v = v(vlo)
echo "operating point: VLO $&vlo_v V, READY $&ready_v V"
if ready_v < 0.9
  echo "error: the bias did not start in the operating point"
  quit 1
end

* integrate the output noise over the band, in V^2
set sqrnoise
noise v(vlo) vref dec 20 10k 10meg 1

* check the band and the closed-loop gain of the noise run's own operating point
setplot noise1
let points = length(frequency)
let band_lo = frequency[0]
let band_hi = frequency[points - 1]
let gain_lo = sqrt(onoise_spectrum[0] / inoise_spectrum[0])
echo "band: $&band_lo to $&band_hi Hz in $&points points, VLO/VREF gain $&gain_lo at the low end"
if abs(band_lo / 1e4 - 1) > 1e-9
  echo "error: the band does not start at 10 kHz"
  quit 1
end
if abs(band_hi / 1e7 - 1) > 1e-9
  echo "error: the band does not end at 10 MHz"
  quit 1
end
if abs(gain_lo / 2.75 - 1) > 0.05
  echo "error: VLO does not follow VREF at 10 kHz, the loop is not regulating"
  quit 1
end

* list the integrated terms of this run
* The names come from the run's own raw file, read back through the shell, because the control
* language cannot list the vectors of a plot. ngspice folds the case of these lines, so the
* patterns are lower case and use no comma or backslash.
setplot noise2
set filetype=ascii
write noise_terms.raw
set devices = ( `cut -s -f3 noise_terms.raw | grep -e '^onoise_total.' | grep -v -x -e '.*[._]1overf' -e '.*[._]thermal' -e '.*[._]id' -e '.*[._]igb' -e '.*[._]igd' -e '.*[._]igs' -e '.*[._]rbdb' -e '.*[._]rbpb' -e '.*[._]rbpd' -e '.*[._]rbps' -e '.*[._]rbsb' -e '.*[._]rd' -e '.*[._]rg' -e '.*[._]rs' -e '.*[._]ib' -e '.*[._]ic' -e '.*[._]rb' -e '.*[._]rc' -e '.*[._]re'` )
set labels = ( `cut -s -f3 noise_terms.raw | grep -e '^onoise_total.' | grep -v -x -e '.*[._]1overf' -e '.*[._]thermal' -e '.*[._]id' -e '.*[._]igb' -e '.*[._]igd' -e '.*[._]igs' -e '.*[._]rbdb' -e '.*[._]rbpb' -e '.*[._]rbpd' -e '.*[._]rbps' -e '.*[._]rbsb' -e '.*[._]rd' -e '.*[._]rg' -e '.*[._]rs' -e '.*[._]ib' -e '.*[._]ic' -e '.*[._]rb' -e '.*[._]rc' -e '.*[._]re' | sed -e 's/^onoise_total[._]//'` )
let device_count = $#devices
let label_count = $#labels
if device_count < 10
  echo "error: the devices of the run could not be read"
  quit 1
end
if label_count <> device_count
  echo "error: the device labels do not match the devices"
  quit 1
end

* split the generators by sign
* The generators are read one kind at a time, because a list variable holds only some 500 words.
let raw_total = onoise_total
let positive = 0
let negative = 0
let negative_count = 0
let generator_count = 0
echo "negative generators (uV^2):"
foreach kind 1overf thermal id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs ib ic rb rc re
  set generators = ( `cut -s -f3 noise_terms.raw | grep -x -e "onoise_total..*[._]$kind"` )
  foreach name $generators
    let term = $name
    let generator_count = generator_count + 1
    if term < 0
      let negative = negative + term
      let negative_count = negative_count + 1
      let term_uv2 = term * 1e12
      echo "  $name $&term_uv2"
    else
      let positive = positive + term
    end
  end
end
if negative_count = 0
  echo "  none"
end
echo "terms: $&device_count devices, $&generator_count noise generators"

* check that the resistors make thermal noise
set thermals = ( `cut -s -f3 noise_terms.raw | grep -x -e 'onoise_total..*[._]thermal'` )
let thermal_total = 0
foreach name $thermals
  let thermal_total = thermal_total + $name
end
let thermal_count = $#thermals
let thermal_uvrms = sqrt(abs(thermal_total)) * 1e6
echo "resistor thermal noise: $&thermal_count resistor elements, $&thermal_uvrms uVrms"
if thermal_total > 0
else
  echo "error: the resistors make no thermal noise"
  quit 1
end

* check that the generators make up the raw total and that the devices agree
let device_sum = 0
let device_terms = vector(device_count)
let index = 0
foreach name $devices
  let device_terms[index] = $name
  let device_sum = device_sum + $name
  let index = index + 1
end
let generator_error = abs(positive + negative - raw_total) / raw_total
let device_error = abs(device_sum - raw_total) / raw_total
echo "sum check: generators $&generator_error, devices $&device_error of the raw total"
* Each test is written as if/else so that a NaN fails it.
if raw_total > 0
else
  echo "error: the raw total is not positive"
  quit 1
end
if generator_error < 1e-6
else
  echo "error: the generators do not add up to the raw total"
  quit 1
end
if device_error < 1e-6
else
  echo "error: the devices do not add up to the raw total"
  quit 1
end

* rank the devices against the total without negative terms
echo "largest devices (uVrms, share of the total without negative terms):"
let order = sortorder(device_terms)
let rank = 1
while rank <= 10
  let pick = order[device_count - rank]
  let slot = pick + 1
  let term = device_terms[pick]
  let term_uvrms = sqrt(abs(term)) * 1e6
  let share_pct = 100 * term / positive
  echo "  $&rank $labels[$&slot] $&term_uvrms $&share_pct %"
  let rank = rank + 1
end

* print the figures
let vlo_uvrms = sqrt(positive) * 1e6
let vlo_raw_uvrms = sqrt(raw_total) * 1e6
let vlo_negative_uvrms = sqrt(abs(negative)) * 1e6
echo "vlo_uvrms = $&vlo_uvrms"
echo "vlo_raw_uvrms = $&vlo_raw_uvrms"
echo "vlo_negative_uvrms = $&vlo_negative_uvrms"
echo "negative_terms = $&negative_count"
.endc

.end
