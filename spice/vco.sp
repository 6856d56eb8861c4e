* oscillator: coil, core, amplitude detector and lo buffer with their wire loads

.subckt vco vdd vss vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n amp_high amp_low
xcoil tank_p tank_n vdd coil
xcore vdd vss tank_p tank_n vdd vctrl band2 band1 band0 ib_vco en amp1 amp0 vco_core
xbuffer vdd vss tank_p tank_n lo_p lo_n ib_buf cml_buffer
xdetect vdd vss tank_p tank_n ib_det amp_high amp_low amp_detect

* wires: tank 210 um (coil 100, buffer 60, detector 50), lo 200 um, vctrl 50 um, bias 100 um,
* trim and detector outputs 100 um to the logic
c_tank_p tank_p vss 21f
c_tank_n tank_n vss 21f
c_lo_p lo_p vss 20f
c_lo_n lo_n vss 20f
c_vctrl vctrl vss 5f
c_ib_vco ib_vco vss 10f
c_ib_buf ib_buf vss 10f
c_ib_det ib_det vss 10f
c_amp1 amp1 vss 10f
c_amp0 amp0 vss 10f
c_amp_high amp_high vss 10f
c_amp_low amp_low vss 10f
.ends vco
