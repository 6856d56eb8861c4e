.subckt cml_buffer vdd vss in_p in_n lo_p lo_n ib
* gate bias near 1.1 V, 10 uA
xbias_hi vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=74
xbias_lo bias vss vss sky130_fd_pr__res_high_po w=0.35 l=119

* ac coupling from the tank, which idles at vdd
* 0.2 pF against the gate keeps the tank load near 55 fF a side
xcin_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrg_p gate_p bias vss sky130_fd_pr__res_high_po w=0.35 l=60
xrg_n gate_n bias vss sky130_fd_pr__res_high_po w=0.35 l=60

* pair switched fully by the tank swing
xpair_p lo_n gate_p common vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12
xpair_n lo_p gate_n common vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12

* tail, 4 mA from the 50 uA reference; 86 rather than 80 makes up for the low drain voltage
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail common ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=86 mult=86

* 150 Ohm loads, 0.6 V swing a side and a 6 GHz pole with 150 fF
xload_p vdd lo_p vss sky130_fd_pr__res_high_po w=5.73 l=1.4
xload_n vdd lo_n vss sky130_fd_pr__res_high_po w=5.73 l=1.4
.ends cml_buffer
