* oscillator: coil, core and lo buffer with their wire loads

.subckt vco vdd vss vctrl band2 band1 band0 ib_vco ib_buf en tank_p tank_n lo_p lo_n
xcoil tank_p tank_n vdd coil
xcore vdd vss tank_p tank_n vdd vctrl band2 band1 band0 ib_vco en vco_core
xbuffer vdd vss tank_p tank_n lo_p lo_n ib_buf cml_buffer

* wires: tank 160 um (coil 100, buffer 60), lo 200 um, vctrl 50 um, bias 100 um
c_tank_p tank_p vss 16f
c_tank_n tank_n vss 16f
c_lo_p lo_p vss 20f
c_lo_n lo_n vss 20f
c_vctrl vctrl vss 5f
c_ib_vco ib_vco vss 10f
c_ib_buf ib_buf vss 10f
.ends vco
