* hoisink error amplifier and divider, static VLO

* supplies
VDD vdd 0 {vdd}
VHI vhi 0 {vhi}
VREADY ready 0 {vdd}
VENB enb 0 0

* reference through its 1 kOhm source
VREFS vrefs 0 1.2
RREF vrefs vref 1k

* bias current as the bias block gives it
* 7.1 uA at ss and -40 C, 10 uA at tt, 14.8 uA at ff and 125 C, from benches/blocks/bias_block.sp
BIB vdd nbias I = temper < 0 ? 7.1u : (temper > 100 ? 14.8u : 10u)
XBD nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VLO servo
* holds VLO where the M3 copy carries its 21 uA standing current, so OUT sits at M3's standing gate voltage
EVLO vlo 0 servo 0 1
BSERVO servo 0 I=1m*(-i(VHV)-21u)
CSERVO servo 0 1
.nodeset v(servo)=3.3

XDIV vhi vlo fb fba 0 ready ready hoisink_divider
XOTA vdd 0 fb vref out nbias enb vhi hoisink_ota

* load, a copy of M3 with its degeneration, its drain at the standing G2
VHV hv 0 2.3
XM3 hv out m3s 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRS3 m3s 0 0 sky130_fd_pr__res_high_po w=2.85 l=2.9

.control
set num_threads=1
save vlo fb fba out nbias i(VHV)
op
let m3_ua = -1e6*i(VHV)
let vlo_v = v(vlo)
let fb_v = v(fb)
let out_v = v(out)
let vlo_error_mv = 1000*(v(vlo)-3.3)
echo "m3_ua = $&m3_ua"
echo "fb_v = $&fb_v"
echo "out_v = $&out_v"
echo "vlo_v = $&vlo_v"
echo "vlo_error_mv = $&vlo_error_mv"
.endc

.end
