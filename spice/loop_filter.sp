.subckt loop_filter vdd vctrl vss vlo vmid vhi hold1 hold0

* passive filter
* R1 4.9 kOhm, C1 75 cells of 1.8 pF, C2 4 cells of 1.7 pF
xr1 vctrl vint vss sky130_fd_pr__res_high_po w=1.41 l=20.07
xc1 vint vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=75 mult=75
* the varactor slices add 1.7 to 2.0 pF on vctrl, which makes up the planned 8.5 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=4 mult=4

* hold select
xph0 h0b hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnh0 h0b hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xph1 h1b hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnh1 h1b hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15

* preset tree, first level on hold0
* 30/60 um gates settle a 0.85 V preset step on C1 to 2% in 0.3 us
xnlo vlo hold0 na vss sky130_fd_pr__nfet_01v8 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 l=0.15
xplo vlo h0b na vdd sky130_fd_pr__pfet_01v8 w=60 ad=17.4 as=17.4 pd=120.6 ps=120.6 l=0.15
xnmid vmid h0b nb vss sky130_fd_pr__nfet_01v8 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 l=0.15
xpmid vmid hold0 nb vdd sky130_fd_pr__pfet_01v8 w=60 ad=17.4 as=17.4 pd=120.6 ps=120.6 l=0.15
xnhi vhi hold0 nb vss sky130_fd_pr__nfet_01v8 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 l=0.15
xphi vhi h0b nb vdd sky130_fd_pr__pfet_01v8 w=60 ad=17.4 as=17.4 pd=120.6 ps=120.6 l=0.15

* second level on hold1
* the preset is applied to the top of C1, so vctrl follows through R1 with the short R1*C2 time constant
xna na h1b vint vss sky130_fd_pr__nfet_01v8 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 l=0.15
xpa na hold1 vint vdd sky130_fd_pr__pfet_01v8 w=60 ad=17.4 as=17.4 pd=120.6 ps=120.6 l=0.15
xnb nb hold1 vint vss sky130_fd_pr__nfet_01v8 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58 l=0.15
xpb nb h1b vint vdd sky130_fd_pr__pfet_01v8 w=60 ad=17.4 as=17.4 pd=120.6 ps=120.6 l=0.15

* wire load, 200 um to the varactor bank
cvctrl vctrl vss 20f

.ends loop_filter
