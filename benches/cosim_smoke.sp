Gincolt fractional path on d_cosim, N = 18.37

.param vdd=1.8

* reference clock and reset
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clock_source clk_ref 1k
vreset reset_source 0 pwl(0 0 22n 0 22.1n {vdd})
rreset reset_source rst_n 1k

* logic
abridge_in [clk_ref rst_n] [clk_ref_d rst_n_d] frac_in
.model frac_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

afrac [clk_ref_d rst_n_d]
+ [s1_d s0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] frac_logic
.model frac_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/frac_18p37.vvp"] delay=1.5n

abridge_out [s1_d s0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [s1_x s0_x code9_x code8_x code7_x code6_x code5_x code4_x code3_x code2_x code1_x code0_x] frac_out
.model frac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* source impedance and gate loads
rs1 s1_x s1 1k
rs0 s0_x s0 1k
rcode9 code9_x code9 1k
rcode8 code8_x code8 1k
rcode7 code7_x code7 1k
rcode6 code6_x code6 1k
rcode5 code5_x code5 1k
rcode4 code4_x code4 1k
rcode3 code3_x code3 1k
rcode2 code2_x code2 1k
rcode1 code1_x code1 1k
rcode0 code0_x code0 1k
cs1 s1 0 2f
cs0 s0 0 2f
ccode9 code9 0 2f
ccode8 code8 0 2f
ccode7 code7 0 2f
ccode6 code6 0 2f
ccode5 code5 0 2f
ccode4 code4 0 2f
ccode3 code3 0 2f
ccode2 code2 0 2f
ccode1 code1 0 2f
ccode0 code0 0 2f

.control
set num_threads=1
tran 10p 450n 0 10p
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.data v(clk_ref) v(rst_n) v(s1) v(s0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
