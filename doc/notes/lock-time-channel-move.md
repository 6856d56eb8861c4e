# Lock time: the channel move near N = 19

## Failure

The logic bench's cold start at N = 18.993 at ss_1v71_85c locks 31.22 us after the cold start, against the 30 us of the lock time row (signoff sim signoff/gincolt.toml logic on the parameter sets of commit c5bd9b4, and the same figure on the sets of commit ece4558 before the pump's ladder moved). Its neighbours in the same bench lock in 23.99 us (18.99), 26.55 us (18.998) and 23.85 us (18.999). The model bench's lock time row runs N = 18.2, 18.37, 18.998 and 19.0 and does not run 18.993.

## Cause

A channel with min(F, 65536 - F) below 2048 trains its gain word at F = 63488 and then moves to its own F in state 10 (move), with G scaled (doc/gincolt_ctrl.rst, gain loop). At N = 18.993 the move is a step of 0.0242 in N, 2.4 MHz at the VCO. A cold start of gincolt_ctrl around the plant at ss_1v71_85c (model.cosim.cold_start at N = 18.993, seed 1, no noise, 3500 cycles; a scratch run) shows the offset within 2 ps of its lock point from about cycle 1700, the gain loop done at cycle 2006, and then a jump to 150 to 170 ps about 100 cycles into the move, when the new F reaches the modulator. The loop takes 200 to 300 cycles to bring it back within 5 ps, so the settle that the lock time counts comes 2 to 3 us after the move. That run locks at 23.82 us. The bench's own case gives 31.22 us on the same parameter set; why its run settles later than this scratch run was not found, and its offset trace was not read.

The settle after the move is the loop's response to a frequency step. It does not depend on the pump's ladder, since band 7 at ss runs at 320 uA on both ladders.

## Fix

Not made yet. The move can ramp F from the training fraction to the channel's own over a few hundred cycles, so that the loop, being of type II, follows a frequency ramp with a small constant phase error in place of a 150 ps transient. The logic bench case stays in as a listed miss until then.
