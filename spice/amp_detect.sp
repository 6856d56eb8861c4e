.subckt amp_detect vdd vss tank_p tank_n ib high low
* reference string, about 9 uA, detector bias at 2/3 of vdd: thresholds are fractions of vdd above the detector bias
xstring_top vdd ref_high vss sky130_fd_pr__res_high_po w=0.35 l=28
xstring_mid ref_high ref_low vss sky130_fd_pr__res_high_po w=0.35 l=24
xstring_step ref_low detect_bias vss sky130_fd_pr__res_high_po w=0.35 l=18
xstring_bottom detect_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=140

* 50 fF couplings keep the tank load small and pass 0.9 of the swing
xcouple_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcouple_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbias_p gate_p detect_bias vss sky130_fd_pr__res_high_po w=0.35 l=100
xbias_n gate_n detect_bias vss sky130_fd_pr__res_high_po w=0.35 l=100

* sinks, 10 uA each from the 50 uA diode
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xsink_peak peak ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_high replica_high ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_low replica_low ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_high common_high ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_low common_low ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* full-wave peak detector and its two replicas at the threshold voltages
xpeak_p vdd gate_p peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpeak_n vdd gate_n peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xreplica_high vdd ref_high replica_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_high_pair vdd ref_high replica_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_low vdd ref_low replica_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_low_pair vdd ref_low replica_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper comparator: stage_high falls when the peak passes its replica
xin_high_p stage_high peak common_high vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_high_n mirror_high replica_high common_high vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_high_d mirror_high mirror_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_high_o stage_high mirror_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_high_p high stage_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_high_n high stage_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower comparator: stage_low falls when the peak stays below its replica
xin_low_p mirror_low peak common_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_low_n stage_low replica_low common_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_low_d mirror_low mirror_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_low_o stage_low mirror_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_low_p low stage_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_low_n low stage_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amp_detect
