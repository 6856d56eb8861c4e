.subckt pfd vdd vss ref fb up upb dn dnb wide

* input buffers
* both flops see the same sharp edge whatever the input slope, so the detector is timed at the input's midpoint
xpri1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnri1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpri2 refi refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnri2 refi refb vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpfi1 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnfi1 fbb fb vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpfi2 fbi fbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnfi2 fbi fbb vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15

* ref flop
* widths at twice the logic minimum, because their mismatch sets much of the static phase error
xpar1 ar1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpar2 xa refi ar1 vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnar xa rst vss vss sky130_fd_pr__nfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xpay ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xnay1 ya xa ay vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnay2 ay refi vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15

* fb flop
xpbr1 br1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbr2 xb fbi br1 vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnbr xb rst vss vss sky130_fd_pr__nfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xpby yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xnby1 yb xb by vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnby2 by fbi vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15

* reset when both flops are set
* part of the delay is poly resistance into a gate capacitance, which spreads less over the corners than gate delay
* the nand, the reset inverter and the reset pull-downs are wide to keep the gate part of the delay short
xpn1 rn yai vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpn2 rn ybi vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnn1 rn yai nr1 vss sky130_fd_pr__nfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xnn2 nr1 ybi vss vss sky130_fd_pr__nfet_01v8 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 l=0.15
xrd rn rdc vss sky130_fd_pr__res_high_po w=0.35 l=3.15
xcd vss rdc vss vss sky130_fd_pr__nfet_01v8 w=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 l=1
xpd rst rdc vdd vdd sky130_fd_pr__pfet_01v8 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 l=0.15
xnd rst rdc vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15

* up and upb
* output inverters skewed so that the up and down windows seen by the pump switches match
* the pass gate stands in for the extra inverter of the up path, so both edges line up
xpai yai ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnai yai ya vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpau1 yau yai vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnau1 yau yai vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpau2 up yau vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=0.15
xnau2 up yau vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnat yai vdd yat vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpat yai vss yat vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpab upb yat vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 l=0.15
xnab upb yat vss vss sky130_fd_pr__nfet_01v8 w=9 ad=2.61 as=2.61 pd=18.58 ps=18.58 l=0.15

* dn and dnb
xpbi ybi yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnbi ybi yb vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbd1 ybd ybi vdd vdd sky130_fd_pr__pfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15
xnbd1 ybd ybi vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbd2 dn ybd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 l=0.15
xnbd2 dn ybd vss vss sky130_fd_pr__nfet_01v8 w=8.5 ad=2.465 as=2.465 pd=17.58 ps=17.58 l=0.15
xnbt ybi vdd ybt vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbt ybi vss ybt vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbb dnb ybt vdd vdd sky130_fd_pr__pfet_01v8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 l=0.15
xnbb dnb ybt vss vss sky130_fd_pr__nfet_01v8 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 l=0.15

* window delay lines on ref and fb, about 1.4 ns at typical
* poly resistors into gate capacitance set most of the delay, because they spread less over the corners than gates
xpwr1 wr1 refi vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwr1 wr1 refi vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xrwr1 wr1 wr1c vss sky130_fd_pr__res_high_po w=0.35 l=23
xcwr1 vss wr1c vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2
xpwr2 wr2 wr1c vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwr2 wr2 wr1c vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xrwr2 wr2 wr2c vss sky130_fd_pr__res_high_po w=0.35 l=23
xcwr2 vss wr2c vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2
xpwr3 wr3 wr2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwr3 wr3 wr2c vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpwr4 refd wr3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnwr4 refd wr3 vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpwf1 wf1 fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwf1 wf1 fbi vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xrwf1 wf1 wf1c vss sky130_fd_pr__res_high_po w=0.35 l=23
xcwf1 vss wf1c vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2
xpwf2 wf2 wf1c vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwf2 wf2 wf1c vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xrwf2 wf2 wf2c vss sky130_fd_pr__res_high_po w=0.35 l=23
xcwf2 vss wf2c vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=2
xpwf3 wf3 wf2c vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnwf3 wf3 wf2c vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpwf4 fbd wf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnwf4 fbd wf3 vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15

* window flops, up on the delayed ref and dn on the delayed fb
* true single-phase flops refreshed every reference cycle, with su and sd holding the inverted samples
xpsu1 su1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpsu2 su2 refd su1 vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsu1 su2 up vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpsu3 su3 refd vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsu2 su3 su2 su4 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsu3 su4 refd vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpsu4 su su3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsu4 su refd su5 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsu5 su5 su3 vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpsd1 sd1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpsd2 sd2 fbd sd1 vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsd1 sd2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpsd3 sd3 fbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsd2 sd3 sd2 sd4 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsd3 sd4 fbd vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpsd4 sd sd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsd4 sd fbd sd5 vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnsd5 sd5 sd3 vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15

* wide = nand(su, sd)
xpwd1 wide su vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpwd2 wide sd vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnwd1 wide su wdx vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnwd2 wdx sd vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15

* wire loads, 30 um to the pump switches and 150 um to the logic
cup up vss 3f
cupb upb vss 3f
cdn dn vss 3f
cdnb dnb vss 3f
cwide wide vss 15f

.ends pfd
