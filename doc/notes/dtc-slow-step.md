# DTC: largest step at the slow corner

## Failure

The code sweep at ss_1v71_85c gave step_max_ps = 5.66 against the specification's 2.5 ps, with a gain of 1.80 ps a code. The curve of that run was overwritten by the next corner's run before the code of the step was read.

A shorter sweep at the same corner, over codes 120 to 136 and 505 to 518, gave steps of 1.70 to 1.88 ps inside the binary range and 2.29 ps (127 to 128) and 2.37 ps (511 to 512) at the segment boundaries. Those boundary steps are the plate memory described in its own note, scaled by the slower corner, and they leave little margin. The 5.66 ps step lies elsewhere in the sweep.

## Status

Open, and listed on signoff/pending. The code-to-delay curve of `signoff run signoff/gincolt.toml` at ss_1v71_85c (schematic) places the largest steps at the thermometer boundaries, growing with the segment: 895 to 896 is 5.66 ps, 767 to 768 is 4.10 ps, 639 to 640 is 2.85 ps and 383 to 384 is 2.49 ps, against a median step of 1.78 ps. At each of them the seven binary bits switch off together, so the plate memory above is the first suspect. Only codes up to 293 are used at N = 18.99 at this corner, but the specification's row covers every code.

## Bench timing

In lock the DTC's out edge meets the reference edge and the code changes 1 to 2 ns later. The first bench raised in 6 ns after the code had settled, so at ss the out edges of the top codes came only 0.5 ns before the next code (0.1 ns once the base load grew to 2 pF), while the ramp was still being reset. A plate switched off then sits under a high ramp and is driven below vss as the ramp falls, which is the memory that the reset was meant to avoid. The bench now raises in 5 ns after the code has settled, so that the slowest out edge comes 1 ns before the next code.

With that timing and the 2 pF base load the largest step at ss_1v71_85c is 3.22 ps (895 to 896), then 2.57 ps (767 to 768), and the other boundaries give 2.2 to 2.4 ps against a median step of 1.77 ps (schematic, `signoff sim signoff/gincolt.toml dtc`). The row is still missed and stays on signoff/pending, and the boundary steps still grow toward the top segments, which points at the plate memory of the switched-off binary units.
