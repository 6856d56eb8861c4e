* switched-load digital-to-time converter on the divider edge

.subckt dtc vdd vss in ref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out

* driver gate, low from the rising edge of in until out has latched
* 4 um to drive the 24 um pfet and the 16 um reset in about 50 ps
xgn1 gate in gx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn2 gx hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp1 gate in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp2 gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current-limited driver
* about 650 Ohm in all sets 1.1 ps a unit at typical. The pfet is wide to keep its
* share of that small, since the resistor tracks the corners better.
xdrvp top gate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdrvr top ramp vss sky130_fd_pr__res_high_po w=5.73 l=9.3
* the ramp is reset as soon as out has latched
xrstn ramp gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* edge detector
* the first inverter is wide and drives only a minimum inverter, so that its delay
* depends little on the slope of the ramp (the source of the curve's bow)
xmidn det1 ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmidp det1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdet2n det2 det1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet2p det2 det1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 3 um nfet to pull mid into the 16 um pfet of the output NAND; mid rises only at the reset
xdet3n mid det2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdet3p mid det2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed load of 2 pF keeps the ramp's time constant within 1.8 to one over the
* codes in use, where the detector's delay is nearly linear in it
xbase ramp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* output latch, set by the ramp and cleared by the falling edge of in
* out is fb. The 16 um pfet on mid lifts its 35 fF of track, the latch's gates, the pfd,
* the sign flop and 5 fF of wire in about 53 ps at ss, a little steeper than ref's 57 ps,
* which centres the pump's static phase error over vctrl. Its fall is not timed.
xon1 out mid ox vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon2 ox hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop1 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xop2 out hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn1 hold in hx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn2 hx out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp1 hold in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp2 hold out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary load, each unit a 1 um2 capacitor over a minimum switch and a minimum clear
* device. The two are adjacent fingers on the plate's one drain, and every unit is drawn
* alike, so that every off plate sees the same junction whatever its group.
xc0 ramp plate0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xs0 plate0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
xcl0 plate0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
xc1 ramp plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xs1 plate1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=2 mult=2
xcl1 plate1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=2 mult=2
xc2 ramp plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xs2 plate2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=4 mult=4
xcl2 plate2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=4 mult=4
xc3 ramp plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xs3 plate3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=8 mult=8
xcl3 plate3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=8 mult=8
xc4 ramp plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xs4 plate4 bit4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=16 mult=16
xcl4 plate4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=16 mult=16
xc5 ramp plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xs5 plate5 bit5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=32 mult=32
xcl5 plate5 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=32 mult=32
xc6 ramp plate6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=64 mult=64
xs6 plate6 bit6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=64 mult=64
xcl6 plate6 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=64 mult=64

* thermometer load, seven segments of 128 units
xt1 ramp upper1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu1 upper1 seg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu1 upper1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt2 ramp upper2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu2 upper2 seg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu2 upper2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt3 ramp upper3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu3 upper3 seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu3 upper3 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt4 ramp upper4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu4 upper4 seg4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu4 upper4 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt5 ramp upper5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu5 upper5 seg5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu5 upper5 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt6 ramp upper6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu6 upper6 seg6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu6 upper6 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xt7 ramp upper7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128 mult=128
xu7 upper7 seg7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128
xclu7 upper7 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75 m=128 mult=128

* plate clear
* every plate is grounded from out, once the ramp is being reset, until ref falls. The code
* changes inside that window, so a plate switched off starts its next ramp from the same
* release as every other off plate and carries no charge from one code to the next.
* keep and clr0 latch out, reset-dominant, so that an out still high when ref falls
* cannot hold the clear
* 1 um, since ref's rise sets the clear through refb when out came first
xrbn refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um and 2 um to set the clear within about 1 ns at ss over the latch's wiring
xk1n keep out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2n keep clr0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1p k1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2p keep clr0 k1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1n clr0 keep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n clr0 refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p c1 keep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2p clr0 refb c1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clear = clr0 & ref in the last gate, so that ref's fall reaches the clear in two stages
* and the release no longer waits for refb and the latch (1.3 ns at ss). The 6 um pfet on
* ref lifts clrb into the 48 um pull-down in about 0.1 ns.
xcan1 clrb clr0 cax vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcan2 cax ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap1 clrb clr0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 clrb ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 48 um to pull the clear's 1.2 pF of gates and wiring below 10% in about 0.25 ns at ss
xcbn clear clrb vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* the clear is lifted by an nfet pair on ref and clr0, so it rises only to about vdd less
* an nfet threshold (0.8 V at ss, 1.05 V at ff). That still grounds every plate within
* 1 mV before the release and takes 30 to 40% less charge from vdd than a full swing.
* ref cuts the pair off at once when it falls, ahead of the pull-down, so there is no
* crowbar at the release.
xcu1 vdd ref cu vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcu2 cu clr0 clear vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* binary code lines, two inverters each. Even the smallest group's track runs up to 60 fF,
* and a line must come within 35 mV of its rail, four time constants, by 3.5 ns at ss, so
* every second stage is 3/6 um.
xb0an code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0ap code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0n bit0 code0b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb0p bit0 code0b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb1an code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1ap code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n bit1 code1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1p bit1 code1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2an code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2ap code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n bit2 code2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2p bit2 code2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3an code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3ap code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3n bit3 code3b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3p bit3 code3b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4an code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4ap code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4n bit4 code4b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb4p bit4 code4b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb5an code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5ap code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5n bit5 code5b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb5p bit5 code5b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb6an code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6ap code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb6n bit6 code6b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb6p bit6 code6b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* segment decoder
* each gate drives its line's 4 um and 8 um inverter, which swings 128 switch gates and
* their wire in a few hundred ps at ss
* seg1 = code9 | code8 | code7
xd1n1 seg1b code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n2 seg1b code8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n3 seg1b code7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p1 d1a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p2 d1b code8 d1a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1p3 seg1b code7 d1b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1in seg1 seg1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1ip seg1 seg1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg2 = code9 | code8
xd2n1 seg2b code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n2 seg2b code8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p1 d2a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p2 seg2b code8 d2a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2in seg2 seg2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2ip seg2 seg2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg3 = code9 | code8 & code7
xd3n1 seg3b code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n2 d3a code8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n3 seg3b code7 d3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p1 d3b code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3p2 seg3b code8 d3b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3p3 seg3b code7 d3b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3in seg3 seg3b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3ip seg3 seg3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg4 = code9, buffered
xb9an code9b code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb9ap code9b code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb9n seg4 code9b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb9p seg4 code9b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg5 = code9 & (code8 | code7)
xd5n1 d5a code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n2 seg5b code8 d5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n3 seg5b code7 d5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p1 seg5b code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5p2 d5b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5p3 seg5b code7 d5b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5in seg5 seg5b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5ip seg5 seg5b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg6 = code9 & code8
xd6n1 d6a code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6n2 seg6b code8 d6a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6p1 seg6b code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6p2 seg6b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6in seg6 seg6b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6ip seg6 seg6b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* seg7 = code9 & code8 & code7
xd7n1 d7a code9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7n2 d7b code8 d7a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7n3 seg7b code7 d7b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7p1 seg7b code9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7p2 seg7b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7p3 seg7b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7in seg7 seg7b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd7ip seg7 seg7b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dtc
