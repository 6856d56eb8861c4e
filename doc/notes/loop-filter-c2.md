# Loop filter: C2 with the varactors' load

## Failure

Once the model carried the VCO's measured load on vctrl and the lag of its tuning (doc/notes/model-vco-load.md), the phase margin fell below the specification's 55 deg: 54.30 deg at tt_1v80_27c and 54.22 deg at ss_1v71_85c (55.22 deg at ff_1v89_m40c), model bench at commit 4dd8700 on the schematic.

## Cause

The filter was built with the plan's C2 of 8.5 pF as five MIM cells, and the varactor slices add 1.7 to 2.0 pF on vctrl at the reference rate, so the third pole sat about a fifth lower than planned. The load costs about 3 deg of margin and the tuning lag about 3 more.

## Fix

C2 is now four cells (6.8 pF), so that C2 and the varactors make up the planned 8.5 pF. The model bench on the schematic then gives:

| Corner | Phase margin (deg) | Bandwidth (MHz) |
|---|---|---|
| tt_1v80_27c | 57.01 to 58.12 | 0.835 to 1.261 |
| ss_1v71_85c | 57.15 to 58.48 | 0.900 to 1.085 |
| ff_1v89_m40c | 56.92 to 58.08 | 0.866 to 1.279 |

These are `signoff sim signoff/gincolt.toml model` at each corner at commit ddd8d42, the runs that wrote the parameter sets in tests/cases. The largest bandwidth, 1.279 MHz at ff_1v89_m40c, is within 2% of the 1.3 MHz limit. The varactor bias's time constant (about 80 to 140 ns) was left as it is, since a shorter one needs a lower bias resistance on the tank.
