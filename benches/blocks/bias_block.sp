* hoisink_bias block testbench

.csparam vdd_final={vdd}

* EN step: sleep, wake at 1 us, sleep again at 3 us
VDDS vdds 0 {vdd}
VHALFS halfs 0 {vdd/2}
* the OTA mirror load on its own source, which reads 32 times the NBIAS current
VMIRS mirs 0 {vdd/2}
VENS en_sources 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
RENS en_sources ens 1k
XSTEP vdds 0 ens nbiass en_ints enb_ints readys hoisink_bias

* step loads
XCENS en_ints 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* the stage's G2 hold on ENB_INT, two 46 um units in series with four to VSS, about 5.7 pF
XCENBS enb_ints g2s sky130_fd_pr__cap_mim_m3_1 W=46 L=46 m=2
XCG2S g2s 0 sky130_fd_pr__cap_mim_m3_1 W=46 L=46 m=4
RG2S g2s g2bias 1G
* about 10 fF of 5 V gate on READY
XREADYS halfs readys 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 32 OTA mirror units of W=4 L=1 as fingers
XOTAS mirs nbiass 0 0 sky130_fd_pr__nfet_01v8 L=1 W=128 nf=32 ad=18.56 as=20.3 pd=164.64 ps=180.96

* G2's standing level, a weak DC path for the hold's middle node
VG2 g2bias 0 2.3

* supply ramp over 1 us with EN tied high
VDDR vddr 0 PWL(0 0 0.1u 0 1.1u {vdd})
VHALFR halfr 0 PWL(0 0 0.1u 0 1.1u {vdd/2})
VMIRR mirr 0 PWL(0 0 0.1u 0 1.1u {vdd/2})
RENR vddr enr 1k
XRAMP vddr 0 enr nbiasr en_intr enb_intr readyr hoisink_bias

* ramp loads
XCENR en_intr 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* the stage's G2 hold on ENB_INT, two 46 um units in series with four to VSS, about 5.7 pF
XCENBR enb_intr g2r sky130_fd_pr__cap_mim_m3_1 W=46 L=46 m=2
XCG2R g2r 0 sky130_fd_pr__cap_mim_m3_1 W=46 L=46 m=4
RG2R g2r g2bias 1G
XREADYR halfr readyr 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOTAR mirr nbiasr 0 0 sky130_fd_pr__nfet_01v8 L=1 W=128 nf=32 ad=18.56 as=20.3 pd=164.64 ps=180.96

.control
set num_threads=1
save v(ens) v(readys) v(nbiass) i(VDDS) v(vddr) v(readyr) v(nbiasr)
save i(VMIRS) i(VMIRR)

echo "running transient"
tran 0.1n 3.5u
let half = vdd_final/2
* read the NBIAS current through the 32-unit OTA mirror, since an extraction renumbers XMN1
let ibias = -i(VMIRS)/32
let iramp = -i(VMIRR)/32
let idd = -i(VDDS)

* preset every result, a failed meas keeps its old value
let inbias = -1
let inbias_ramp = -1
let idd_on = -1
let idd_sleep = -1
let inbias_sleep = -1
let ready_final_v = -1
let nbias_sleep_v = -1
let ready_sleep_v = -1
meas tran inbias avg ibias from=2.8u to=3u
meas tran inbias_ramp avg iramp from=2.8u to=3u
meas tran idd_on avg idd from=2.8u to=3u
meas tran idd_sleep avg idd from=0.6u to=1u
meas tran inbias_sleep avg ibias from=0.6u to=1u
meas tran ready_final_v avg v(readys) from=2.8u to=3u
meas tran nbias_sleep_v max v(nbiass) from=3.3u to=3.5u
meas tran ready_sleep_v max v(readys) from=3.3u to=3.5u

* time EN wake-up
* below 1 uA the core counts as dead and its start times are left failed
let i90 = 0.9*inbias
let i90_ramp = 0.9*inbias_ramp
let t_en = -1
let t_bias = -1
let t_ready = -1
let t_ready_fall = -1
let t_en_fall = -1
meas tran t_en when v(ens)=$&half rise=1
if inbias > 1e-6
  meas tran t_bias when ibias=$&i90 rise=1 from=1u
end
meas tran t_ready when v(readys)=$&half rise=1
meas tran t_en_fall when v(ens)=$&half fall=1
meas tran t_ready_fall when v(readys)=$&half fall=1 from=2u

* find the last exit from the 5 percent band
let i95 = 0.95*inbias
let i105 = 1.05*inbias
let t_low_last = 0
let t_high_last = 0
if inbias > 1e-6
  meas tran t_low_last when ibias=$&i95 cross=last from=1u to=2.8u
  meas tran t_high_last when ibias=$&i105 cross=last from=1u to=2.8u
end
let t_settle = t_low_last
if t_high_last > t_settle
  let t_settle = t_high_last
end

* time supply ramp
let t_vdd = -1
let t_bias_ramp = -1
let t_ready_ramp = -1
meas tran t_vdd when v(vddr)=1.6 rise=1
if inbias_ramp > 1e-6
  meas tran t_bias_ramp when iramp=$&i90_ramp rise=1
end
meas tran t_ready_ramp when v(readyr)=$&half rise=1

* scale and report
* a current that failed reads -1 and a time that failed reads 1e6 ns
let inbias_ua = -1
let inbias_ramp_ua = -1
let idd_ua = -1
let idd_sleep_ua = -1
let inbias_sleep_na = -1
let never = 1e6
let t_start_ns = never
let t_settle_ns = never
let t_ready_ns = never
let t_ready_fall_ns = never
let t_start_ramp_ns = never
let t_ready_ramp_ns = never
if inbias > 0
  let inbias_ua = inbias*1e6
end
if inbias_ramp > 0
  let inbias_ramp_ua = inbias_ramp*1e6
end
if idd_on > 0
  let idd_ua = idd_on*1e6
end
if idd_sleep > -1
  let idd_sleep_ua = idd_sleep*1e6
end
if inbias_sleep > -1
  let inbias_sleep_na = inbias_sleep*1e9
end
if t_en > 0
  if t_bias > 0
    let t_start_ns = (t_bias - t_en)*1e9
  end
  if t_ready > 0
    let t_ready_ns = (t_ready - t_en)*1e9
  end
  if t_settle > 0
    let t_settle_ns = (t_settle - t_en)*1e9
  end
end
if t_en_fall > 0
  if t_ready_fall > 0
    let t_ready_fall_ns = (t_ready_fall - t_en_fall)*1e9
  end
end
if t_vdd > 0
  if t_bias_ramp > 0
    let t_start_ramp_ns = (t_bias_ramp - t_vdd)*1e9
  end
  if t_ready_ramp > 0
    let t_ready_ramp_ns = (t_ready_ramp - t_vdd)*1e9
  end
end
echo "inbias_ua = $&inbias_ua"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "inbias_sleep_na = $&inbias_sleep_na"
echo "t_start_ns = $&t_start_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "ready_final_v = $&ready_final_v"
echo "t_ready_fall_ns = $&t_ready_fall_ns"
echo "nbias_sleep_v = $&nbias_sleep_v"
echo "ready_sleep_v = $&ready_sleep_v"
echo "inbias_ramp_ua = $&inbias_ramp_ua"
echo "t_start_ramp_ns = $&t_start_ramp_ns"
echo "t_ready_ramp_ns = $&t_ready_ramp_ns"
.endc

.end
