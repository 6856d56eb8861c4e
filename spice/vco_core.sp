.subckt vco_core vdd vss tank_p tank_n ctap vctrl band2 band1 band0 ib en amp1 amp0
* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror gate follows the diode while enabled
xpass ib en tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail trim decode: segment a while amp > 0, b while amp1, c while amp = 3
xnor_p1 nor_mid amp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_p0 seg_a_b amp0 nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor_n1 seg_a_b amp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor_n0 seg_a_b amp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseg_a_p seg_a seg_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg_a_n seg_a seg_a_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xseg_b_p seg_b_b amp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg_b_n seg_b_b amp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_p1 seg_c_b amp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p0 seg_c_b amp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n1 seg_c_b amp1 nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n0 nand_mid amp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg_c_p seg_c seg_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseg_c_n seg_c seg_c_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* segment gates follow tail_gate while selected and sit at vss otherwise
xpass_a tail_gate seg_a gate_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_a gate_a seg_a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_b tail_gate amp1 gate_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_b gate_b seg_b_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_c tail_gate seg_c gate_c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_c gate_c seg_c_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail of 24, 34, 50 and 76 units for amp 0 to 3, each unit 10/1 um on the 10/1 um diode
* the full 76 carry 8 mA with channel-length modulation on the bias block's 100.7 uA
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long channel for flicker noise and output resistance
xm0 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24
xm0a tail gate_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10
xm0b tail gate_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16
xm0c tail gate_c vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=26 mult=26

* colpitts halves, 4 mA a side
* gm/id near 14 with the source at 0.95 V
xm1 ctap tank_p src_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100
* gate at vdd, so it runs close to triode
xm3 src_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
xc1_p tank_p src_p sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 m=5 mult=5
xc2_p src_p vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 m=5 mult=5
xm2 ctap tank_n src_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100 mult=100
xm4 src_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
xc1_n tank_n src_n sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 m=5 mult=5
xc2_n src_n vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 m=5 mult=5

* varactor bias taps, 10 uA
xtap_hi vdd tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=54
xtap_mid tap_mid tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=43
xtap_lo tap_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=97

* varactor slices
* two at 0.9 V, one at 1.3 V and three at vdd keep the slope within 1.4 to 1 over the window
xcc0_p tank_p gate0_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc0_n tank_n gate0_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar0_p vctrl gate0_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7
xvar0_n vctrl gate0_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7
xrb0_p gate0_p tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb0_n gate0_n tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc1_p tank_p gate1_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc1_n tank_n gate1_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar1_p vctrl gate1_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7
xvar1_n vctrl gate1_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=7 mult=7
xrb1_p gate1_p tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb1_n gate1_n tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc2_p tank_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc2_n tank_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar2_p vctrl gate2_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xvar2_n vctrl gate2_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
xrb2_p gate2_p tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb2_n gate2_n tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc3_p tank_p gate3_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc3_n tank_n gate3_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar3_p vctrl gate3_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xvar3_n vctrl gate3_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xrb3_p gate3_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb3_n gate3_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc4_p tank_p gate4_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc4_n tank_n gate4_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar4_p vctrl gate4_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xvar4_n vctrl gate4_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xrb4_p gate4_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb4_n gate4_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc5_p tank_p gate5_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc5_n tank_n gate5_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvar5_p vctrl gate5_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xvar5_n vctrl gate5_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 mult=9
xrb5_p gate5_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb5_n gate5_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=100

* extra slices for bands 0 to 3, parked at cmin while band2 is high
* it evens out the gain between the lower and the upper four bands
xpark_p tap_park band2 tap_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_n tap_park band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc6_p tank_p gate6_p sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xcc6_n tank_n gate6_n sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xvar6_p vctrl gate6_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xvar6_n vctrl gate6_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xrb6_p gate6_p tap_park vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb6_n gate6_n tap_park vss sky130_fd_pr__res_high_po w=0.35 l=100
xcc7_p tank_p gate7_p sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc7_n tank_n gate7_n sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xvar7_p vctrl gate7_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xvar7_n vctrl gate7_n vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xrb7_p gate7_p band2_b vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb7_n gate7_n band2_b vss sky130_fd_pr__res_high_po w=0.35 l=100

* bank, band 0 lowest: a unit is switched in while its bit is low
xinv2_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off plates sit at tap_lo, near vdd/2, so the junctions stay reverse biased under the swing
* while the gate of the off switch sees no more than vdd/2 plus the swing
xpb2_p plate_bias2 band2_b tap_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2_n plate_bias2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1_p plate_bias1 band1_b tap_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1_n plate_bias1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0_p plate_bias0 band0_b tap_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0_n plate_bias0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2a_p tank_p plate2a_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb2a_n tank_n plate2a_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* bank q of 60 at 2.02 GHz
xsw2a plate2a_p band2_b plate2a_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp2a_p plate2a_p plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2a_n plate2a_n plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb2b_p tank_p plate2b_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb2b_n tank_n plate2b_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw2b plate2b_p band2_b plate2b_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp2b_p plate2b_p plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2b_n plate2b_n plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb2c_p tank_p plate2c_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb2c_n tank_n plate2c_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw2c plate2c_p band2_b plate2c_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp2c_p plate2c_p plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2c_n plate2c_n plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb2d_p tank_p plate2d_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb2d_n tank_n plate2d_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw2d plate2d_p band2_b plate2d_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp2d_p plate2d_p plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2d_n plate2d_n plate_bias2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb1a_p tank_p plate1a_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb1a_n tank_n plate1a_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw1a plate1a_p band1_b plate1a_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp1a_p plate1a_p plate_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1a_n plate1a_n plate_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb1b_p tank_p plate1b_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb1b_n tank_n plate1b_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw1b plate1b_p band1_b plate1b_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp1b_p plate1b_p plate_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1b_n plate1b_n plate_bias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb0a_p tank_p plate0a_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb0a_n tank_n plate0a_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xsw0a plate0a_p band0_b plate0a_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
xrp0a_p plate0a_p plate_bias0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp0a_n plate0a_n plate_bias0 vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends vco_core
