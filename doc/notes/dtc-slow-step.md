# DTC: largest step at the slow corner

## Failure

The code sweep at ss_1v71_85c gave step_max_ps = 5.66 against the specification's 2.5 ps, with a gain of 1.80 ps a code. The curve of that run was overwritten by the next corner's run before the code of the step was read.

A shorter sweep at the same corner, over codes 120 to 136 and 505 to 518, gave steps of 1.70 to 1.88 ps inside the binary range and 2.29 ps (127 to 128) and 2.37 ps (511 to 512) at the segment boundaries. Those boundary steps are the plate memory described in its own note, scaled by the slower corner, and they leave little margin. The 5.66 ps step lies elsewhere in the sweep.

## Status

Open. The next step is to rerun the sweep at the slow corner, read the code of the step from dtc_curve.csv, and check whether it comes from the plate memory at another boundary or from the integration of the long run.
