* hoisink loop gain at two breaks

.include $ROOT/benches/loop_wiring.spice

* supplies and references
Vhi vhi 0 {vhi}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_src 0 1.2

* four copies, one for each probe of each break
* each copy has its own reference resistor, since the current probe's large swings would reach the others through a shared VREF
Rref_fv vref_src vref_fv 1k
Rref_fi vref_src vref_fi 1k
Rref_dv vref_src vref_dv 1k
Rref_di vref_src vref_di 1k

* voltage and current injection give the return ratio without opening the DC loop
Xfv vhi vlo_fv vdd 0 vref_fv en fbd_fv fbo_fv drs_fv drs_fv nbias_fv ready_fv hoisink_loop
Vfv fbo_fv fbd_fv DC 0 AC 1
Xfi vhi vlo_fi vdd 0 vref_fi en fbd_fi fbo_fi drs_fi drs_fi nbias_fi ready_fi hoisink_loop
Vfi fbo_fi fbd_fi DC 0 AC 0
Ifi 0 fbd_fi DC 0 AC 1
Xdv vhi vlo_dv vdd 0 vref_dv en fbd_dv fbd_dv drs_dv drk_dv nbias_dv ready_dv hoisink_loop
Vdv drk_dv drs_dv DC 0 AC 1
Xdi vhi vlo_di vdd 0 vref_di en fbd_di fbd_di drs_di drk_di nbias_di ready_di hoisink_loop
Vdi drk_di drs_di DC 0 AC 0
Idi 0 drs_di DC 0 AC 1

* the same DC sink current into each copy
Ifv 0 vlo_fv DC 0
Ifi_load 0 vlo_fi DC 0
Idv 0 vlo_dv DC 0
Idi_load 0 vlo_di DC 0

.nodeset v(nbias_fv)=0.65 v(nbias_fi)=0.65 v(nbias_dv)=0.65 v(nbias_di)=0.65

.control
set num_threads=1
let pm = vector(4)
let fc = vector(4)
let k = 0
foreach load 0 8m
  alter ifv dc=$load
  alter ifi_load dc=$load
  alter idv dc=$load
  alter idi_load dc=$load
  op
  let ready_low = min(min(v(ready_fv), v(ready_fi)), min(v(ready_dv), v(ready_di)))
  let vlo_v = v(vlo_fv)
  echo "operating point at $load A: VLO $&vlo_v V, lowest READY $&ready_low V"
  if ready_low < 0.9
    echo "error: the bias did not start in the operating point"
    quit 1
  end
  ac dec 50 1k 2g

  * return ratio at FB, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -v(fbd_fv) / v(fbo_fv)
  let iab = -i(vfi)
  let ti = (1 - iab) / iab
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fcross when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm[k] = 180 + phase
  let fc[k] = fcross / 1e6
  let low_db = tdb[0]
  let this_pm = pm[k]
  let this_fc = fc[k]
  echo "FB break at $load A: low-frequency gain $&low_db dB, crossover $&this_fc MHz, margin $&this_pm deg"

  * write the FB break's return ratio, which sets the margin at both loads
  set wr_singlescale
  set wr_vecnames
  wrdata loop_fb_{$load}.txt tdb tph
  let k = k + 1

  * return ratio at the M4/M5 gates
  let tv = -v(drs_dv) / v(drk_dv)
  let iab = -i(vdi)
  let ti = (1 - iab) / iab
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fcross when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm[k] = 180 + phase
  let fc[k] = fcross / 1e6
  let low_db = tdb[0]
  let this_pm = pm[k]
  let this_fc = fc[k]
  echo "M4/M5 gate break at $load A: low-frequency gain $&low_db dB, crossover $&this_fc MHz, margin $&this_pm deg"
  let k = k + 1
  destroy
end

let pm_standing_deg = min(pm[0], pm[1])
let pm_8ma_deg = min(pm[2], pm[3])
echo "pm_standing_deg = $&pm_standing_deg"
echo "pm_8ma_deg = $&pm_8ma_deg"
.endc

.end
