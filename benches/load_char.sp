* hoisink load fixture characterisation

.include $ROOT/benches/fixture/hoisink_load.spice

* supplies, VLO held by the bench
VVHI vhi 0 {vhi}
VVLO vlo 0 3.3
VVDD vdd 0 {vdd}

* drive through 100 ohm with 0.5 ns edges
* IN starts high so that the first edge resets every latch from whatever state the operating point left
* falls at 10, 210 and 410 ns, rises at 110.5 and 310.5 ns
VIN1 src1 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 200n)
VIN2 src2 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 200n)
VIN3 src3 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 200n)
VIN4 src4 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 200n)
RIN1 src1 in1 100
RIN2 src2 in2 100
RIN3 src3 in3 100
RIN4 src4 in4 100

Xload vhi vlo vdd 0 in1 in2 in3 in4 hoisink_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvlo#branch v(vhi) v(in1) v(xload.gate1) v(xload.gate2) v(xload.gate3) v(xload.gate4)

* run VLO at target, then at both ends of the flip check
* drop the previous plot so that a failed run prints no stale figure
foreach vlo 3.3 3.0 3.6
  destroy all
  alter vvlo dc=$vlo
  let mv = $vlo * 1000
  echo "running VLO = $&mv mV"
  tran 100p 420n
  linearize vvlo#branch v(vhi) v(in1) v(xload.gate1) v(xload.gate2) v(xload.gate3) v(xload.gate4)
  let t = time
  let vhi_level = v(vhi)[0]

  * count latch flips, gates at VLO after a rising edge and at VHI after a falling one
  let flips = 0
  foreach edge 110.5e-9 210e-9 310.5e-9
    let after = (t ge $edge + 40e-9) * (t le $edge + 60e-9)
    let rising = abs($edge - 210e-9) gt 1e-9
    foreach g xload.gate1 xload.gate2 xload.gate3 xload.gate4
      let level = mean(v($g) * after) / mean(after)
      let at_low = abs(level - $vlo) lt 0.1
      let at_high = abs(level - vhi_level) lt 0.1
      let flips = flips + rising * at_low + (1 - rising) * at_high
    end
  end
  let iload_max_ma = vecmax(vvlo#branch) * 1e3
  echo "latch_flips_$&mv = $&flips"
  echo "iload_max_ma_$&mv = $&iload_max_ma"

  * write the VLO current at target for load_profile.py
  if $vlo = 3.3
    let iload = vvlo#branch
    let in1 = v(in1)
    wrdata load_current.txt iload in1
  end
end
.endc

.end
