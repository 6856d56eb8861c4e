# Gate stress: centre tap below vdd

The row vco_gate_body_depleted is missed with M1 and M2 in class C at the tank's crest and with the vdd-biased varactor slices depleted at vctrl 1.30 V (doc/notes/vco-gate-stress.md). Attempt 2 was a scratch run, not a design change, with the centre tap held by an ideal source below vdd and the bias currents from ideal sources. It shows what lowering the tank's DC level buys for M1.

| Point | Centre tap | Swing | Tail | M1 gate to body without a channel |
|---|---|---|---|---|
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.89 V | 0.503 V | 1.022 V | 2.402 V |
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.50 V | 0.485 V | 0.652 V | 1.993 V |
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.45 V | 0.482 V | 0.605 V | 1.940 V |
| tt_1v80_27c, band 1, 1.30 V, amp 2 | 1.45 V | 0.496 V | 0.534 V | 1.913 V |
| ss_1v71_85c, band 0, 0.40 V, amp 3 | 1.45 V | 0.439 V | 0.457 V | 1.799 V |

A centre tap near 1.45 V brings M1 and M2 within 1.98 V at every corner, and the slow corner still oscillates at amp = 3 with the tail at 0.46 V. It needs a pfet regulator that sources the 8 mA tail into the centre tap from vdd, and the slow corner's start-up gain must then be measured again, since M0 leaves saturation near 0.46 V. It does nothing for the vdd-biased varactor slices at vctrl 1.30 V (2.14 to 2.20 V), which need a bias of about 1.5 V or less.
