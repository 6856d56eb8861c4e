.subckt pfd vdd vss ref fb up upb dn dnb

* ref flop
xpar1 ar1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpar2 xa ref ar1 vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnar xa rst vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpay ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnay1 ya xa ay vss sky130_fd_pr__nfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.15
xnay2 ay ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.15

* fb flop
xpbr1 br1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpbr2 xb fb br1 vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnbr xb rst vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpby yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnby1 yb xb by vss sky130_fd_pr__nfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.15
xnby2 by fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 l=0.15

* reset: nor of both flops, then the delay chain
xpn1 nr1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xpn2 rn yb nr1 vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnn1 rn ya vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xnn2 rn yb vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpd1 rd rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnd1 rd rn vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpd2 rst rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnd2 rst rd vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15

* up and upb
* the pass gate stands in for the extra inverter of the upb path, so both edges line up
xnat ya vdd yat vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpat ya vss yat vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpau up yat vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnau up yat vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpai yai ya vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnai yai ya vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpab upb yai vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnab upb yai vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15

* dn and dnb
xnbt yb vdd ybt vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpbt yb vss ybt vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpbd dn ybt vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnbd dn ybt vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xpbi ybi yb vdd vdd sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15
xnbi ybi yb vss vss sky130_fd_pr__nfet_01v8 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 l=0.15
xpbb dnb ybi vdd vdd sky130_fd_pr__pfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 l=0.15
xnbb dnb ybi vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15

* wire loads, 30 um to the pump switches
cup up vss 3f
cupb upb vss 3f
cdn dn vss 3f
cdnb dnb vss 3f

.ends pfd
