.subckt divider vdd vss in_p in_n s1 s0 div_out pout

Xinput vdd vss in_p in_n ck divider_input
Xprescaler vdd vss ck mc pout prescaler
Xcounters vdd vss pout s1 s0 mc div_out counters

* wire loads, 0.1 fF/um
* in_p, in_n 40 um from the tank
Cwire_in_p in_p vss 4f
Cwire_in_n in_n vss 4f
* ck 15 um
Cwire_ck ck vss 1.5f
* mc 20 um
Cwire_mc mc vss 2f
* pout 20 um to the counters, 40 um on to the frequency counter
Cwire_pout pout vss 6f
* s1, s0 80 um from the logic
Cwire_s1 s1 vss 8f
Cwire_s0 s0 vss 8f
* div_out 20 um to the DTC
Cwire_div_out div_out vss 2f

.ends divider
