* hoisink wake-up assist

.subckt hoisink_assist G2 FBA VREF VDD VSS NBIAS READY EN_INT VLO

* comparator bias
* a local copy of NBIAS, so that the comparator's switching stays off the node that the OTA shares
XQN qref NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQD qref qref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC ncmp qref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC ncmp ncmp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator tail
* eight units, 40 uA a side, which shortens the delay on the extracted layout and so the distance that VLO lands past the threshold
* it runs whenever the bias does, so it has settled before READY rises
XCT ctail ncmp VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* tail keeper, about 2 uA whenever FBA is up, so that the tail node waits near its working level for the bias
* and the start of the tail current kicks FBA by less; no current in sleep, where FBA rests at VSS
XKA ctail VDD kk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB kk VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* the OTA's pair size
XCA ca FBA ctail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCB cb VREF ctail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* mirror load, cb rises while FBA stands above VREF
* low-threshold devices, because a regular pfet left the pair in triode at 1.71 V, ss and 125 C
* 16 um2 each, which took the threshold's sigma at VLO from 18 to 11 mV against 4 um2
XLA ca ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XLB cb ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* second stage
* the mirror's W/L against four tail units, so it trips near where the pair balances
* half the mirror's area, because its gate is the load that cb slews as the comparator recovers, and a full copy stopped the assist 20 to 40 mV late
XS2P out2 cb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XS2N out2 ncmp VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* comparator output, high while FBA stands above VREF
XO1P above out2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N above out2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timeout
* about 90 kOhm into 1 pF closes the window 50 to 105 ns after READY rises over the corners
XRD1 READY rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=45
XRD2 rd1 rdel VSS sky130_fd_pr__res_high_po w=0.35 l=45
XCD rdel VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XB1P rdel_b rdel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N rdel_b rdel VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* arming delay, from EN
* about 80 kOhm into 0.45 pF keeps the window shut for about 25 ns after EN, while FBA settles from the switch-on of
* its string and the comparator from the start of its bias, however early READY comes
XRE EN_INT re VSS sky130_fd_pr__res_high_po w=0.35 l=80
XCE re VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XA1P re_b re VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N re_b re VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2P armed re_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2N armed re_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* window, READY high, armed and not timed out
XWP1 win_b READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP2 win_b rdel_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP3 win_b armed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWN1 win_b READY wn VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWN2 wn rdel_b wm VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWN3 wm armed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWIP win win_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWIN win win_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate, the window and the comparator
XGP1 on_b win VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2 on_b above VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 on_b win gn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 gn above VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP on on_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN on on_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down reference, on while READY is high
* it runs before the window opens, so the pull-down starts at full current; XNS alone gates it
XEP pns READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN pref NBIAS pns VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO nl pref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* G2 pull-down
* 10 times the reference, 100 uA at tt, moves the 26 pF hold about 4 mV/ns besides M3
* a stronger pull-down carried VLO 20 to 30 mV further past the threshold on the extracted layout
XNM an nl VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=32.24
* thick-oxide switch, G2 sits 2.2 to 3.4 V above VSS
XNS G2 on an VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* hold the switch's source at VDD in sleep
* its leakage at ff and 125 C otherwise lowered G2, and through the sink the sleep rest of VLO by 5 mV
XAU an READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* G2 sleep hold
* about 120 kOhm from VLO, so that G2 sleeps at VLO whatever the leakage or gmin, within about 10 us of EN falling
* weak, so that it takes little of the wake-up kick in the few ns before hg rises
XHS G2 hg VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold gate, hg at VSS in sleep and at VLO while awake
XHIP hen_b EN_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small inverter, one gate of load
XHIN hen_b EN_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHP1 hg_b hg VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-ups, which XHN1 and XHN2 overcome from a 1.71 V gate
XHP2 hg hg_b VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN1 hg_b EN_INT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; ten times the pull-ups' W/L, so the pair flips from 1.71 V of gate drive
XHN2 hg hen_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M2 floor
* replica of M2, a tenth of it on the same gate and source
* no larger, because its own standing current leaves the mirror, and a fifth of M2 raised the overshoot at ff_hot by 1.6 mV
XFR fr G2 VLO VLO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XFN fr fr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; small, so that fr stays a light node on the replica's current of about 1 uA
* five times the replica's current against 5 uA from qref, so the pull fades out as M2 reaches about 10 uA,
* a third of its standing current, and G2 is left above its standing level
XFD fd fr VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XFS fd qref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; half an XQD, 5 uA at tt
XFM fd fd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; the unit that XFP copies

* floor pull-down
* 64 times what the reference has left over, 443 uA at tt with M2 off (assist_block), so that at ss_cold,
* where the kick falls about 0.5 V short, G2 comes down before the standing source lifts VLO out of its band
XFP fp fd VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=8.12 as=10.44 pd=66.32 ps=84.48
XFW G2 floor fp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  ; thick-oxide switch, G2 sits up to VLO
XFU fp EN_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds fp at VDD in sleep, as XAU does for XNS

* floor window, from EN until the timeout
XFGP1 floor_b EN_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFGP2 floor_b rdel_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFGN1 floor_b EN_INT fg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFGN2 fg rdel_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIP floor floor_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFIN floor floor_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hoisink_assist
