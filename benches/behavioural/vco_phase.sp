* phase-domain stand-in for the vco level: the deck integrates the vco's phase
* from vctrl outside the analog level, so this holds only the level's loads
* and its static outputs
.subckt vco vdd vss vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n amp_high amp_low

* tank at rest on the centre tap
rtank_p tank_p vdd 150
rtank_n tank_n vdd 150

* loads of the transistor vco's bias inputs and outputs
xtail ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* no amplitude detector in the stand-in: both outputs rest low
rhigh amp_high vss 10k
rlow amp_low vss 10k
rlo_p lo_p vdd 1k
rlo_n lo_n vdd 1k
.ends vco
