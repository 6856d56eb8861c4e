ref_buffer testbench: 100 MHz reference through 50 Ohm, pfd, sign flop and logic loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ref_buffer.sp

vsup vdd 0 {vdd}
vosc osc 0 pulse(0 {vdd} 1n 300p 300p 4.7n 10n)
rosc osc ref_in 50

xdut vdd 0 ref_in ref ref_buffer

* three gate loads of about 7 fF each
.subckt gateload a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gateload
xpfd ref vdd 0 gateload
xflop ref vdd 0 gateload
xlogic ref vdd 0 gateload

.control
set num_threads=1
tran 1p 61n 0 2p

* last five cycles
meas tran vhalf avg v(vdd) from=40n to=61n
let half = vhalf/2
let lo10 = 0.1*vhalf
let hi90 = 0.9*vhalf
meas tran tin_r when v(ref_in)=half rise=5
meas tran tout_r when v(ref)=half rise=5
meas tran tin_f when v(ref_in)=half fall=5
meas tran tout_f when v(ref)=half fall=5
meas tran t10 when v(ref)=lo10 rise=5
meas tran t90 when v(ref)=hi90 rise=5
meas tran tout_r6 when v(ref)=half rise=6
let delay_ps = max(tout_r - tin_r, tout_f - tin_f)*1e12
let rise_ps = (t90 - t10)*1e12
let duty_pct = 100*(tout_f - tout_r)/(tout_r6 - tout_r)
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "duty_pct = $&duty_pct"
.endc
.end
