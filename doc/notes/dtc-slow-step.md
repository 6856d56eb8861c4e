# DTC: largest step at the slow corner

## Failure

The code sweep at ss_1v71_85c gave step_max_ps = 5.66 against the specification's 2.5 ps, with a gain of 1.80 ps a code. The curve of that run was overwritten by the next corner's run before the code of the step was read.

A shorter sweep at the same corner, over codes 120 to 136 and 505 to 518, gave steps of 1.70 to 1.88 ps inside the binary range and 2.29 ps (127 to 128) and 2.37 ps (511 to 512) at the segment boundaries. Those boundary steps are the plate memory described in its own note, scaled by the slower corner, and they leave little margin. The 5.66 ps step lies elsewhere in the sweep.

## Status

Open, and listed on signoff/pending. The code-to-delay curve of `signoff run signoff/gincolt.toml` at ss_1v71_85c (schematic) places the largest steps at the thermometer boundaries, growing with the segment: 895 to 896 is 5.66 ps, 767 to 768 is 4.10 ps, 639 to 640 is 2.85 ps and 383 to 384 is 2.49 ps, against a median step of 1.78 ps. At each of them the seven binary bits switch off together, so the plate memory above is the first suspect. Only codes up to 293 are used at N = 18.99 at this corner, but the specification's row covers every code.
