.subckt ref_buffer vdd vss ref_in ref

* input stage, small for the 50 Ohm crystal oscillator line, a fanout of four and a half
Xp1 mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xn1 mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* output stage, about 100 fF of gates and wire (the dtc's clear NAND included) in 60 ps
Xp2 ref mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2 ref mid vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 200 um route to the pfd, sign flop and logic
cref ref vss 20f
.ends ref_buffer
