.subckt divider_input vdd vss in_p in_n ck

* coupling caps, 128 fF against a gate of about 10 fF keeps 90% of the swing
Xcouple_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcouple_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* self bias, about 40 kOhm puts the high-pass corner near 100 MHz
Xbias_p gate_p first_p vss sky130_fd_pr__res_high_po w=0.35 l=40
Xbias_n gate_n first_n vss sky130_fd_pr__res_high_po w=0.35 l=40

* first stages, gain of 4 at 2.2 GHz with 0.3 V at the gate
Xfirst_p_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfirst_p_n first_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xfirst_n_p first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfirst_n_n first_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* the clock path hangs off in_n so that ck rises with in_p, and the
* in_p side drives an equal stage whose output goes nowhere
Xsecond_p_p spare first_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_p_n spare first_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsecond_n_p second first_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_n_n second first_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock driver, two prescaler flops and 3 fF of wire
Xdriver_p ck second vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdriver_n ck second vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends divider_input
