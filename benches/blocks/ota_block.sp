* hoisink_ota block testbench

* supplies
* the OTA has its own source so idd covers the block alone
VDD vdd 0 {vdd}
VAUX vaux 0 {vdd}
VHV hv 0 2.3
* VHI feeds the sleep preset
VHI vhi 0 {vhi}

* sleep control, 1 = sleep
* active until 14 us, asleep until 34 us, then awake again
VENB enb 0 PWL(0 0 14u 0 14.001u {vdd} 34u {vdd} 34.001u 0)

* bias block model
* 10 uA into the W=4 L=1 diode, off in sleep and ramped over 20 ns on wake
IBIAS vaux nbias PWL(0 10u 14u 10u 14.001u 0 34u 0 34.02u 10u)
XBD nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC nbias enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input servo
* sets the DC input difference at which M3 carries its 21 uA standing current at tt, then holds it through ac and tran
BSERVO servo 0 I=1m*(-i(VHV)-21u)
CSERVO servo 0 1
VCM inn 0 1.2
VSIG inp servo DC 0 AC 1 PWL(0 0 2u 0 2.001u 0.1 6u 0.1 6.001u -0.1 10u -0.1 10.001u 0.1 10.2u 0.1 10.201u 0)

XOTA vdd 0 inp inn out nbias enb vhi hoisink_ota

* start the servo near its solution, which the operating point otherwise misses at ss and 125 C
.nodeset v(servo)=1.2

* load, the next stage M3 with its degeneration
XM3 hv out m3s 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRS3 m3s 0 0 sky130_fd_pr__res_high_po w=2.85 l=2.9

.control
set num_threads=1
save out servo nbias enb i(VDD) i(VHV)

* measure the operating point
op
let out_standing_v = v(out)
let offset_mv = 1000*(v(servo)-1.2)
let m3_ua = -1e6*i(VHV)
echo "m3_ua = $&m3_ua"
echo "out_standing_v = $&out_standing_v"
set standing = $&out_standing_v
echo "offset_mv = $&offset_mv"
let idd_op_ua = -1e6*i(VDD)
echo "idd_op_ua = $&idd_op_ua"

* measure gain with Rz and Cc in place
let cc_pf = 1e12*@c.xota.xcc.c1[capacitance]
echo "cc_pf = $&cc_pf"
ac dec 20 1 1g
let gain = vdb(out)
let gain_db = -1
meas ac gain_db find gain at=1
let mag = mag(v(out))
let mid_gain = -1
meas ac mid_gain find mag at=2e6
echo "gain_db = $&gain_db"
echo "mid_gain = $&mid_gain"
let zero_hz = -1
meas ac zero_hz when mag=1.414*mid_gain fall=1
let zero_khz = -1
if zero_hz > 0
  let zero_khz = zero_hz/1000
end
echo "zero_khz = $&zero_khz"

* run active, clamp, pull-low, sleep and wake
tran 1n 34.4u
let idd = -1e6*i(VDD)

* measure active supply current
let idd_ua = -1
meas tran idd_ua avg idd from=1.5u to=2u
echo "idd_ua = $&idd_ua"

* measure clamp with INP 100 mV high
let clamp_v = -1
let clamp_peak_v = -1
meas tran clamp_v avg v(out) from=5.5u to=6u
meas tran clamp_peak_v max v(out) from=2u to=6u
let clamp_rise_v = -1
if clamp_v > 0
  let clamp_rise_v = clamp_v - $standing
end
echo "clamp_v = $&clamp_v"
echo "clamp_peak_v = $&clamp_peak_v"
echo "clamp_rise_v = $&clamp_rise_v"

* measure recovery after 4 us pulled low
let low_v = -1
let recover_at = -1
meas tran low_v min v(out) from=6u to=10u
meas tran recover_at when v(out)=$standing rise=1 from=10u
let recover_ns = 1e6
if recover_at > 0
  let recover_ns = 1e9*(recover_at-10u)
end
echo "low_v = $&low_v"
echo "recover_ns = $&recover_ns"

* measure sleep current and preset
let sleep_ua = -1
let preset_v = -1
meas tran sleep_ua avg idd from=32u to=34u
meas tran preset_v find v(out) at=34u
let preset_error_mv = 1e6
if preset_v > 0
  let preset_error_mv = 1000*(preset_v-$standing)
end
echo "sleep_ua = $&sleep_ua"
echo "preset_v = $&preset_v"
echo "preset_error_mv = $&preset_error_mv"

* measure OUT for 200 ns after wake
let wake_min_v = -1
let wake_max_v = -1
let wake_end_v = -1
meas tran wake_min_v min v(out) from=34u to=34.2u
meas tran wake_max_v max v(out) from=34u to=34.2u
meas tran wake_end_v find v(out) at=34.2u
echo "wake_min_v = $&wake_min_v"
echo "wake_max_v = $&wake_max_v"
echo "wake_end_v = $&wake_end_v"

* measure GBW with Cc removed
alter @c.xota.xcc.c1[capacitance]=1e-18
ac dec 50 1meg 10g
let gain = vdb(out)
let gbw = -1
meas ac gbw when gain=0 fall=1
let gbw_mhz = -1
if gbw > 0
  let gbw_mhz = gbw/1e6
end
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
