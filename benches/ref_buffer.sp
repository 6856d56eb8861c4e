ref_buffer testbench: 100 MHz reference through 50 Ohm, pfd, sign flop, logic and dtc loads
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

* the dtc's ref input: refb inverter, clear NAND and the clear's pull-up nfet, with clr0
* held high so that every channel is on, and its extracted ref track
.subckt dtcref a vdd vss
xrbp refb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn refb a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap2 clrb a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcap1 clrb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcan1 clrb vdd cax vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcan2 cax a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcu1 vdd a cu vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcu2 cu vdd clear vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcbn clear clrb vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwire a vss 32f
.ends dtcref
xdtc ref vdd 0 dtcref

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
