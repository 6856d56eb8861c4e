# Device voltages in the core

With the full 8 mA tail the tank swings 0.66 to 0.93 V at typical and 0.99 to 1.15 V at ff_1v89_m40c, about vdd. The first core put more than 1.98 V across the oxide of several devices:

| Device | Cause | At ff, full tail |
|---|---|---|
| M3, M4 | gate at vdd plus the swing, source near the tail | gate up to 3.05 V |
| bank switches, off | plates held at vdd, so they swung to vdd plus the swing against a gate at 0 V | 2.86 V gate to drain |
| varactor slices at vdd | gate at vdd plus 0.82 of the swing against vctrl at 0.40 V | 2.43 V gate to source |

Three changes were made. The tail is trimmed by amp1 amp0 from the outputs of amp_detect, so the swing after the trim stays between about 0.32 and 0.52 V at every corner. The plates of an off bank unit are biased at the 0.9 V tap instead of vdd, which takes about 0.9 V off the gate of the off switch and still keeps the junctions reverse biased. The upper threshold of amp_detect is placed by the varactor slices at vdd, whose gate to source at ff is 1.49 V plus 0.82 of the swing at vctrl 0.40 V.

The vco bench runs every band at vctrl 0.40 and 1.30 V, applies the start-up rule of the logic to amp_detect's own outputs in the same run, and takes the largest |Vgs|, |Vgd| and |Vds| of every MOSFET in vco_core over the settled cycles of each code that the rule leaves (and of the code above where the lock rule would step up).

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| vgs_max_v | 1.842 | 1.765 | 1.936 |
| vgd_max_v | 1.842 | 1.765 | 1.936 |
| vds_max_v | 1.810 | 1.722 | 1.900 |
| vgb_depleted_max_v | 2.281 | 2.135 | 2.423 |

These are schematic figures from `signoff sim signoff/gincolt.toml vco`. The largest |Vgs| and |Vgd| are on a varactor slice biased at vdd (xvar7_n in bands 0 to 3) at vctrl 0.40 V, and the largest |Vds| is on the bank inverters, which see vdd.

## Gate to body

Gate to body counts only while the device has no channel. The bench takes a channel to be present while the gate is above the lower of source and drain by more than the model's own threshold at that instant. By that rule the row vco_gate_body_depleted is missed at every corner, for two reasons that the tail trim cannot remove.

- M1 and M2 run in class C. At the crest their gate is at vdd plus the swing, while the source has risen to about 1.37 V, so Vgs is within a few tens of millivolts of the threshold (0.90 V against 0.88 V at typical).
- The vdd-biased varactor slices at vctrl 1.30 V have their channel only above about 1.3 + 0.9 V, so their gate reaches vdd plus 0.82 of the swing while still depleted. They set the figure at ss (2.135 V) and read 2.162 V at typical and 2.197 V at ff.

Attempt 1 was the tail trim with the plate bias above. It brought the largest swing at typical from 0.93 to 0.52 V, and left the figure at 2.28 V at typical, 2.14 V at ss and 2.42 V at ff, with M1 and M2 setting it at typical and ff.

Attempt 2 was a scratch run, not a design change, with the centre tap held by an ideal source below vdd and the bias currents from ideal sources. It shows what lowering the tank's DC level buys for M1.

| Point | Centre tap | Swing | Tail | M1 gate to body without a channel |
|---|---|---|---|---|
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.89 V | 0.503 V | 1.022 V | 2.402 V |
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.50 V | 0.485 V | 0.652 V | 1.993 V |
| ff_1v89_m40c, band 3, 0.40 V, amp 1 | 1.45 V | 0.482 V | 0.605 V | 1.940 V |
| tt_1v80_27c, band 1, 1.30 V, amp 2 | 1.45 V | 0.496 V | 0.534 V | 1.913 V |
| ss_1v71_85c, band 0, 0.40 V, amp 3 | 1.45 V | 0.439 V | 0.457 V | 1.799 V |

A centre tap near 1.45 V brings M1 and M2 within 1.98 V at every corner, and the slow corner still oscillates at amp = 3 with the tail at 0.46 V. It needs a pfet regulator that sources the 8 mA tail into the centre tap from vdd, and the slow corner's start-up gain must then be measured again, since M0 leaves saturation near 0.46 V. It does nothing for the vdd-biased varactor slices at vctrl 1.30 V (2.14 to 2.20 V), which need a bias of about 1.5 V or less.

Attempt 3 was a scratch tuning run at typical, again not a design change, with those three slices biased at a 1.50 V tap of the varactor string. Their transition moves down the window, and the local gain of bands 0 and 7 went from 47 to 70 and 57 to 78 MHz/V to 41 to 80 and 53 to 86 MHz/V, past both gain rows (45 and 85 MHz/V). The varactor plan would have to change as well. Neither change fits the present core, and the row stays open with the figures of attempt 1.
