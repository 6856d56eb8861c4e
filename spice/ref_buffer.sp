.subckt ref_buffer vdd vss ref_in ref

* input stage, kept small for the 50 Ohm crystal oscillator line
Xp1 mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn1 mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage, 40 fF of gates and wire in 60 ps
Xp2 ref mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2 ref mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 200 um route to the pfd, sign flop and logic
cref ref vss 20f
.ends ref_buffer
