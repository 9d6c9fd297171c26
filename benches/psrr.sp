* hoisink supply rejection at VLO

.include $ROOT/cells/hoisink.spice

* supplies and references, the AC stimulus moved from VHI to VDD below
Vhi vhi 0 DC {vhi} AC 0
Vdd vdd 0 DC {vdd} AC 0
Ven en 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 1k

Xdut vhi vlo vdd 0 vref en hoisink

.nodeset v(xdut.nbias)=0.65

.control
set num_threads=1

* check that the bias has started and the loop regulates
op
let ready_v = v(xdut.ready)
let vlo_v = v(vlo)
echo "operating point: VLO $&vlo_v V, READY $&ready_v V"
if ready_v < 0.9
  echo "error: the bias did not start in the operating point"
  quit 1
end
if abs(vlo_v - 3.3) > 0.08
  echo "error: VLO is outside the static window in the operating point"
  quit 1
end

* run VHI, then VDD, as the only AC source
* signoff runs the Sparse solver, and KLU gives the same figures at tt, so unlike .noise the deck forces neither.
alter @vhi[acmag] = 1
ac dec 50 10k 10meg
let vhi_db = -db(v(vlo))
set vhi_plot = $curplot
if abs(v(vhi)[0]) < 0.999 or abs(v(vdd)[0]) > 1e-9
  echo "error: VHI is not the only AC source of the first run"
  quit 1
end
alter @vhi[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 10k 10meg
let vdd_db = -db(v(vlo))
if abs(v(vdd)[0]) < 0.999 or abs(v(vhi)[0]) > 1e-9
  echo "error: VDD is not the only AC source of the second run"
  quit 1
end
let vhi_db = {$vhi_plot}.vhi_db
let vhi_frequency = {$vhi_plot}.frequency

* check the band of both runs
let points = length(frequency)
let band_lo = real(frequency[0])
let band_hi = real(frequency[points - 1])
echo "band: $&band_lo to $&band_hi Hz in $&points points"
if abs(band_lo / 1e4 - 1) > 1e-9
  echo "error: the band does not start at 10 kHz"
  quit 1
end
if abs(band_hi / 1e7 - 1) > 1e-9
  echo "error: the band does not end at 10 MHz"
  quit 1
end
if length(vhi_frequency) <> points
  echo "error: the two runs have different bands"
  quit 1
end

* find the least rejection of each supply and where it lies
let vhi_real = real(vhi_db)
let vdd_real = real(vdd_db)
let psrr_vhi_db = vecmin(vhi_real)
let psrr_vdd_db = vecmin(vdd_real)
let order_vhi = sortorder(vhi_real)
let order_vdd = sortorder(vdd_real)
let at_vhi = order_vhi[0]
let at_vdd = order_vdd[0]
let psrr_vhi_khz = real(frequency[at_vhi]) / 1e3
let psrr_vdd_khz = real(frequency[at_vdd]) / 1e3
let psrr_vhi_10k_db = vhi_real[0]
let psrr_vdd_10k_db = vdd_real[0]
let psrr_vhi_10meg_db = vhi_real[points - 1]
let psrr_vdd_10meg_db = vdd_real[points - 1]
* Each test is written as if/else so that a NaN fails it.
if psrr_vhi_db > -100
else
  echo "error: no VHI rejection figure"
  quit 1
end
if psrr_vdd_db > -100
else
  echo "error: no VDD rejection figure"
  quit 1
end
echo "VHI: $&psrr_vhi_10k_db dB at 10 kHz, $&psrr_vhi_10meg_db dB at 10 MHz"
echo "VDD: $&psrr_vdd_10k_db dB at 10 kHz, $&psrr_vdd_10meg_db dB at 10 MHz"
echo "psrr_vhi_db = $&psrr_vhi_db"
echo "psrr_vhi_khz = $&psrr_vhi_khz"
echo "psrr_vdd_db = $&psrr_vdd_db"
echo "psrr_vdd_khz = $&psrr_vdd_khz"

* write both curves
set wr_singlescale
set wr_vecnames
wrdata psrr_curves.txt vhi_real vdd_real
.endc

.end
