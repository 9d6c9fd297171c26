* hoisink_assist block testbench

.csparam vdd_final={vdd}

* bias, EN high at 100 ns
Vdd vdd 0 {vdd}
Vhi vhi 0 {vhi}
Ven en_src 0 PWL(0 0 100n 0 101n {vdd})
Ren en_src en 1k
Xbias vdd 0 en nbias en_int enb_int ready hoisink_bias
Vref vref_src 0 1.2
Rref vref_src vref 1k

* copy a, VLO held 200 mV high through the window, G2 held below its standing level, where M2's floor is met
Vloa vloa 0 3.5
Xdiva vhi vloa fba fbaa 0 ready en_int hoisink_divider
Vg2a g2a 0 2.3
Xasa g2a fbaa vref vdd 0 nbias ready en_int vloa hoisink_assist

* copy b, VLO swept up and down across the threshold after the window
Vlob vlob 0 PWL(0 3.25 1u 3.25 11u 3.5 21u 3.25)
Xdivb vhi vlob fbb fbab 0 ready en_int hoisink_divider
Vg2b g2b 0 2.5
Xasb g2b fbab vref vdd 0 nbias ready en_int vlob hoisink_assist

* copy c, G2 held at VLO, so that M2's floor pulls at its full current and the comparator stays off
Vloc vloc 0 3.3
Vg2c g2c 0 3.3
Xasc g2c 0 vref vdd 0 nbias ready en_int vloc hoisink_assist

.control
set num_threads=1
save v(ready) v(vdd) v(vlob) i(vg2a) i(vg2c) v(xasa.win) v(xasb.above)
tran 1n 21u 0 1n

* preset every result, a failed meas keeps its old value
let t_ready = -1
let t_win_end = -1
let pull = -1
let floor = -1
let t_up = -1
let t_down = -1
let ready_share = v(ready) / v(vdd)
let window_share = v(xasa.win) / v(vdd)
let above_share = v(xasb.above) / v(vdd)
let pull_a = -i(vg2a)
let pull_c = -i(vg2c)

* window and pull-down of copy a
meas tran t_ready when ready_share=0.5 rise=1
meas tran t_win_end when window_share=0.5 fall=1
if t_ready < 0
  echo "error: READY did not rise"
  quit 1
end
if t_win_end < t_ready
  echo "error: the window did not close"
  quit 1
end
let t_mid = (t_ready + t_win_end) / 2
meas tran pull find pull_a at=t_mid
let window_ns = (t_win_end - t_ready) * 1e9
let pull_ua = pull * 1e6
if pull_ua < 1
  echo "error: no pull-down current inside the window"
  quit 1
end

* floor pull-down of copy c, inside the window
meas tran floor find pull_c at=t_mid
let floor_ua = floor * 1e6
if floor_ua < 1
  echo "error: no floor pull-down current with G2 at VLO"
  quit 1
end

* threshold of copy b, rising and falling
meas tran t_up when above_share=0.5 rise=1 td=1u
meas tran t_down when above_share=0.5 fall=1 td=11u
if t_up < 0
  echo "error: the comparator did not trip on the rising sweep"
  quit 1
end
if t_down < 0
  echo "error: the comparator did not release on the falling sweep"
  quit 1
end
meas tran vlo_up find v(vlob) at=t_up
meas tran vlo_down find v(vlob) at=t_down
let threshold_mv = (vlo_up - 3.3) * 1000
let release_mv = (vlo_down - 3.3) * 1000
echo "window_ns = $&window_ns"
echo "pull_ua = $&pull_ua"
echo "floor_ua = $&floor_ua"
echo "threshold_mv = $&threshold_mv"
echo "release_mv = $&release_mv"
.endc

.end
