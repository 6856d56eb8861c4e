.subckt bias vdd vss en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi

* enable
Xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 10 uA a branch
* k = 4 with 8.5 kOhm, 2 um long so the current holds over the supply
Xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
Xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=35.65
Xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* the pull-up gives about 1 uA, and xms2 must overpower it well before nbias
* reaches its working point, or the kick stays on and holds a false state
Xms1 start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms2 start nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xms3 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms4 start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
Xmdp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs, 10 uA units of the branch pfet
Xmvco ib_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
Xmbuf ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5
Xmamp ib_amp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* amplitude detector, 50 uA
Xmdet ib_det pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5

* supply divider, 10 uA, taps at 17/36 and 23/36 of vdd
Xrd1 divider_bottom tap_mid vss sky130_fd_pr__res_high_po w=1.41 l=367.3
Xrd2 tap_mid tap_hi vss sky130_fd_pr__res_high_po w=1.41 l=128.86
Xrd3 tap_hi vdd vss sky130_fd_pr__res_high_po w=1.41 l=280.59
Xmdd divider_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump reference, vdd*17/36 across rref
* rref is 42.5 kOhm of the same width as the loop filter's r1, so the pump
* current times r1 follows vdd alone. a 20 uA tail and 1.3 pF on amp_out
* give 58 deg of loop phase margin at the fast corner and a 160 ns start at
* the slow one
Xma1 amp_diode rref_top amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xma2 amp_out tap_mid amp_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmat amp_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
Xma3 amp_diode amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xma4 amp_out amp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmr rref_top amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
Xmcp ib_cp amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
Xrref rref_top vss vss sky130_fd_pr__res_high_po w=1.41 l=183.05
Xcamp amp_out vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xmda amp_out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset sink bias
* a line of its own, because the coupled sink gates below kick it when a
* preset takes the load, and on nbias that moved ib_vco by 8%
Xmq1 sink_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmq2 sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmdq sink_bias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* presets
* two-stage followers with a pfet output. the sink gate sits on sink_bias
* through 150 kOhm and follows the first-stage output through 1.8 pF, so a
* preset can sink milliamps while it settles and idles at its mirrored current.
* 30 uA first stages and 0.46 pF of miller capacitance put the loaded
* crossover near 10 MHz

* vlo follower
* the nfet pair cannot take 0.55 V at its gates, so it compares tap_mid with
* a point 6/25 of the way from the output to vdd
Xml1 lo_diode lo_sense lo_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xml2 lo_gate tap_mid lo_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmlt lo_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xml3 lo_diode lo_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml4 lo_gate lo_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmlo lo_drive lo_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 200 uA idle, which the 0.6 V step down from vhi needs at the slow corner
Xmlk lo_drive lo_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20
Xrlk sink_bias lo_sink vss sky130_fd_pr__res_high_po w=0.35 l=149.56
Xklo lo_gate lo_sink sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xclo lo_gate lo_drive sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xmld lo_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrl1 vdd lo_sense vss sky130_fd_pr__res_high_po w=0.35 l=189.71
Xrl2 lo_sense lo_drive vss sky130_fd_pr__res_high_po w=0.35 l=59.25
* the hold switch is only about 70 Ohm at 0.55 V, so 100 Ohm is added to keep
* 60 deg of phase margin into 143.5 pF
Xrli lo_drive vlo vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* vmid follower
Xmm1 mid_diode vmid mid_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmm2 mid_gate tap_mid mid_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmmt mid_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmm3 mid_diode mid_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmm4 mid_gate mid_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmmo vmid mid_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmmk vmid mid_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
Xrmk sink_bias mid_sink vss sky130_fd_pr__res_high_po w=0.35 l=149.56
Xkmid mid_gate mid_sink sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcmid mid_gate vmid sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xmmd mid_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vhi follower
Xmh1 hi_diode vhi hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmh2 hi_gate tap_hi hi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmht hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Xmh3 hi_diode hi_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmh4 hi_gate hi_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmho vhi hi_gate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmhk vhi hi_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
Xrhk sink_bias hi_sink vss sky130_fd_pr__res_high_po w=0.35 l=149.56
Xkhi hi_gate hi_sink sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xchi hi_gate vhi sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xmhd hi_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* 300 um to the vco
cib_vco ib_vco vss 30f
* 300 um to the lo buffer
cib_buf ib_buf vss 30f
* 200 um to the pump
cib_amp ib_amp vss 20f
cib_cp ib_cp vss 20f
* 300 um to the amplitude detector
cib_det ib_det vss 30f
* 200 um to the loop filter
cvlo vlo vss 20f
cvmid vmid vss 20f
cvhi vhi vss 20f
.ends bias
