.subckt gincolt_analog vdd vss ref_in en cp_en band2 band1 band0 amp1 amp0 cp_trim1 cp_trim0 hold1 hold0
+ s1 s0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sf_trim7 sf_trim6 sf_trim5 sf_trim4 sf_trim3 sf_trim2 sf_trim1 sf_trim0 fc_gate fc_clear
+ ref early wide amp_high amp_low
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ vctrl lo_p lo_n div_out fb pout tank_p tank_n

* bias and reference
xbias vdd vss en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xref vdd vss ref_in ref ref_buffer

* phase detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb wide pfd
xpump vdd vss up upb dn dnb cp_en cp_trim1 cp_trim0 ib_cp ib_amp vctrl charge_pump
xfilter vdd vctrl vss vlo vmid vhi hold1 hold0 loop_filter

* oscillator with its amplitude detector
xvco vdd vss vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n amp_high amp_low vco

* feedback path
xdivider vdd vss tank_p tank_n s1 s0 div_out pout divider
xdtc vdd vss div_out ref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 fb dtc
* wires outside the DTC's own layout: fb to the pfd and the sign flop, 50 um, and the
* code bus from the logic, 100 um a bit
cwfb fb vss 5f
cwcode9 code9 vss 10f
cwcode8 code8 vss 10f
cwcode7 code7 vss 10f
cwcode6 code6 vss 10f
cwcode5 code5 vss 10f
cwcode4 code4 vss 10f
cwcode3 code3 vss 10f
cwcode2 code2 vss 10f
cwcode1 code1 vss 10f
cwcode0 code0 vss 10f
xsign vdd vss ref fb sf_trim7 sf_trim6 sf_trim5 sf_trim4 sf_trim3 sf_trim2 sf_trim1 sf_trim0 early sign_flop
xcount vdd vss pout fc_gate fc_clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 freq_counter
.ends gincolt_analog
