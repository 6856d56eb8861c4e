bias testbench: start-up, output currents, presets into the held control node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp

* supply ramp, enable follows it and drops at 6.05 us
vsup vdd 0 pwl(0 0 1u {vdd})
ven sen 0 pwl(0 0 1u {vdd} 6050n {vdd} 6050.1n 0)
ren sen en 1k

xdut vdd 0 en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias

* consumer diodes
vmvco ib_vco dvco 0
xlvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmbuf ib_buf dbuf 0
xlbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmamp ib_amp damp 0
xlamp damp damp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdet ib_det ddet 0
xldet ddet ddet 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmcp ib_cp dcp 0
xlcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter r1 replica, 4.9 kOhm, for the pump current times r1
xr1 r1p 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.04
vr1 r1p 0 1

* hold switches onto the control node
.subckt holdgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends holdgate
xglo vlo vctrl glo glob vdd 0 holdgate
xgmid vmid vctrl gmid gmidb vdd 0 holdgate
xghi vhi vctrl ghi ghib vdd 0 holdgate
xcctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=79 mult=79

* hold sequence: vmid from 0 V, vhi, vlo, vhi, vmid, 1 ns break before make
vgmid sgmid 0 pwl(0 0 3001n 0 3001.1n {vdd} 3600n {vdd} 3600.1n 0 5401n 0 5401.1n {vdd})
vgmidb sgmidb 0 pwl(0 0 1u {vdd} 3001n {vdd} 3001.1n 0 3600n 0 3600.1n {vdd} 5401n {vdd} 5401.1n 0)
rgmid sgmid gmid 1k
rgmidb sgmidb gmidb 1k
vghi sghi 0 pwl(0 0 3601n 0 3601.1n {vdd} 4200n {vdd} 4200.1n 0 4801n 0 4801.1n {vdd} 5400n {vdd} 5400.1n 0)
vghib sghib 0 pwl(0 0 1u {vdd} 3601n {vdd} 3601.1n 0 4200n 0 4200.1n {vdd} 4801n {vdd} 4801.1n 0 5400n 0 5400.1n {vdd})
rghi sghi ghi 1k
rghib sghib ghib 1k
vglo sglo 0 pwl(0 0 4201n 0 4201.1n {vdd} 4800n {vdd} 4800.1n 0)
vglob sglob 0 pwl(0 0 1u {vdd} 4201n {vdd} 4201.1n 0 4800n 0 4800.1n {vdd})
rglo sglo glo 1k
rglob sglob glob 1k

.control
set num_threads=1
tran 0.5n 7u 0 1n

* output currents and supply once settled
meas tran ivco avg i(vmvco) from=2.8u to=3u
meas tran ibuf avg i(vmbuf) from=2.8u to=3u
meas tran iamp avg i(vmamp) from=2.8u to=3u
meas tran icp avg i(vmcp) from=2.8u to=3u
meas tran idet avg i(vmdet) from=2.8u to=3u
meas tran isup avg i(vsup) from=2.8u to=3u
meas tran vmidq avg v(vmid) from=2.8u to=3u
meas tran vsupq avg v(vdd) from=2.8u to=3u
let ib_vco_ua = ivco*1e6
let ib_buf_ua = ibuf*1e6
let ib_amp_ua = iamp*1e6
let ib_cp_ua = icp*1e6
let ib_det_ua = idet*1e6
let power_mw = -isup*vsupq*1e3
let vmid_v = vmidq
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_det_ua = $&ib_det_ua"
echo "power_mw = $&power_mw"
echo "vmid_v = $&vmid_v"
meas tran ir1 avg i(vr1) from=2.8u to=3u
let icp_r1_error_pct = 100*abs(-icp/ir1/vsupq/0.0544444 - 1)
echo "icp_r1_error_pct = $&icp_r1_error_pct"

* start-up: last time any current is 5% off its settled value
let evco = abs(i(vmvco)/ivco - 1)
let ebuf = abs(i(vmbuf)/ibuf - 1)
let eamp = abs(i(vmamp)/iamp - 1)
let ecp = abs(i(vmcp)/icp - 1)
let edet = abs(i(vmdet)/idet - 1)
meas tran tvco when evco=0.05 cross=last from=0 to=2.8u
meas tran tbuf when ebuf=0.05 cross=last from=0 to=2.8u
meas tran tamp when eamp=0.05 cross=last from=0 to=2.8u
meas tran tcp when ecp=0.05 cross=last from=0 to=2.8u
meas tran tdet when edet=0.05 cross=last from=0 to=2.8u
let tlast = max(max(max(tvco, tbuf), max(tamp, tcp)), tdet)
let startup_ns = max(tlast - 1u, 0)*1e9
echo "startup_ns = $&startup_ns"

* preset settling, 5 mV of the value at the end of each hold
meas tran vf1 avg v(vctrl) from=3.58u to=3.6u
meas tran vf2 avg v(vctrl) from=4.18u to=4.2u
meas tran vf3 avg v(vctrl) from=4.78u to=4.8u
meas tran vf4 avg v(vctrl) from=5.38u to=5.4u
meas tran vf5 avg v(vctrl) from=5.98u to=6u
let e1 = abs(v(vctrl) - vf1)
let e2 = abs(v(vctrl) - vf2)
let e3 = abs(v(vctrl) - vf3)
let e4 = abs(v(vctrl) - vf4)
let e5 = abs(v(vctrl) - vf5)
meas tran t1 when e1=5m cross=last from=3.001u to=3.6u
meas tran t2 when e2=5m cross=last from=3.601u to=4.2u
meas tran t3 when e3=5m cross=last from=4.201u to=4.8u
meas tran t4 when e4=5m cross=last from=4.801u to=5.4u
meas tran t5 when e5=5m cross=last from=5.401u to=6u
let s1 = (t1 - 3.001u)*1e9
let s2 = (t2 - 3.601u)*1e9
let s3 = (t3 - 4.201u)*1e9
let s4 = (t4 - 4.801u)*1e9
let s5 = (t5 - 5.401u)*1e9
echo "settle vmid from 0 V $&s1 ns, vhi $&s2, vlo $&s3, vhi $&s4, vmid $&s5"
let preset_settle_ns = max(max(max(s1, s2), max(s3, s4)), s5)
echo "preset_settle_ns = $&preset_settle_ns"
echo "vlo_v = $&vf3"
echo "vhi_v = $&vf4"

* disabled, share of the enabled output current left 0.85 us after en falls
let avco = abs(i(vmvco))
let abuf = abs(i(vmbuf))
let aamp = abs(i(vmamp))
let acp = abs(i(vmcp))
meas tran ivco_off max avco from=6.9u to=7u
meas tran ibuf_off max abuf from=6.9u to=7u
meas tran iamp_off max aamp from=6.9u to=7u
meas tran icp_off max acp from=6.9u to=7u
let off_pct = 100*(ivco_off + ibuf_off + iamp_off + icp_off)/(ivco + ibuf + iamp + icp)
echo "off_pct = $&off_pct"
.endc
.end
