* stand-in for the vco level, fitted in the same run to the transistor vco:
* a quadrature oscillator with f = bvco_f0 + bvco_kv*(v - bvco_v0) + bvco_k2*(v - bvco_v0)^2
.subckt vco vdd vss vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n amp_high amp_low

* states, held to the unit circle by the amplitude term
cx x vss 1p
cy y vss 1p
ikick vss x pulse(0 1m 0 1p 1p 10p 1)
bx vss x i = 1p*(-6.283185307*({bvco_f0}+{bvco_kv}*(v(vctrl,vss)-{bvco_v0})+{bvco_k2}*(v(vctrl,vss)-{bvco_v0})**2)*v(y,vss)
+ + 2e9*(1-v(x,vss)**2-v(y,vss)**2)*v(x,vss))
by vss y i = 1p*(6.283185307*({bvco_f0}+{bvco_kv}*(v(vctrl,vss)-{bvco_v0})+{bvco_k2}*(v(vctrl,vss)-{bvco_v0})**2)*v(x,vss)
+ + 2e9*(1-v(x,vss)**2-v(y,vss)**2)*v(y,vss))

* tank drive about the centre tap at vdd
bp drive_p vss v = v(vdd,vss) + {bvco_amp}*v(x,vss)
bn drive_n vss v = v(vdd,vss) - {bvco_amp}*v(x,vss)
rp drive_p tank_p 150
rn drive_n tank_n 150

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
