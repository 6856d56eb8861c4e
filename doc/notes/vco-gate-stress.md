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

Attempt 2, a centre tap held below vdd, is recorded in doc/notes/vco-gate-stress-centre-tap.md, and attempt 3, the vdd-biased varactor slices on a lower tap, in doc/notes/vco-gate-stress-varactor-bias.md. Neither change fits the present core, and the row stays open with the figures of attempt 1. The three records are the row's out_of_reach entry.
