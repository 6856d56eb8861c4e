# Gate stress: varactor slices below vdd

The row vco_gate_body_depleted is missed with M1 and M2 in class C at the tank's crest and with the vdd-biased varactor slices depleted at vctrl 1.30 V (doc/notes/vco-gate-stress.md). A centre tap near 1.45 V removes the first cause but not the second (doc/notes/vco-gate-stress-centre-tap.md). Attempt 3 was a scratch tuning run at typical, not a design change, with those three slices biased at a 1.50 V tap of the varactor string. Their transition moves down the window, and the local gain of bands 0 and 7 went from 47 to 70 and 57 to 78 MHz/V to 41 to 80 and 53 to 86 MHz/V, past both gain rows (45 and 85 MHz/V). The varactor plan would have to change as well. Neither this change nor the centre tap fits the present core.
