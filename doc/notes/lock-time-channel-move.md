# Lock time: the channel move near N = 19

## Failure

The logic bench's cold start at N = 18.993 at ss_1v71_85c locks 31.22 us after the cold start, against the 30 us of the lock time row (signoff sim signoff/gincolt.toml logic on the parameter sets of commit c5bd9b4, and the same figure on the sets of commit ece4558 before the pump's ladder moved). Its neighbours in the same bench lock in 23.99 us (18.99), 26.55 us (18.998) and 23.85 us (18.999). The model bench's lock time row runs N = 18.2, 18.37, 18.998 and 19.0 and does not run 18.993.

## Cause

A channel with min(F, 65536 - F) below 2048 trains its gain word at F = 63488 and then moves to its own F in state 10 (move), with G scaled (doc/gincolt_ctrl.rst, gain loop). At N = 18.993 the move is a step of 0.0242 in N, 2.4 MHz at the VCO. A cold start of gincolt_ctrl around the plant at ss_1v71_85c (model.cosim.cold_start at N = 18.993, seed 1, no noise, 3500 cycles; a scratch run) shows the offset within 2 ps of its lock point from about cycle 1700, the gain loop done at cycle 2006, and then a jump to 150 to 170 ps about 100 cycles into the move, when the new F reaches the modulator. The loop takes 200 to 300 cycles to bring it back within 5 ps, so the settle that the lock time counts comes 2 to 3 us after the move. That run locks at 23.82 us. The bench's own case gives 31.22 us on the same parameter set; why its run settles later than this scratch run was not found, and its offset trace was not read.

The settle after the move is the loop's response to a frequency step. It does not depend on the pump's ladder, since band 7 at ss runs at 320 uA on both ladders.

The bench's case runs with the plant's noise on (seed 1), the scratch run above without it, which is why the two differ. With the noise on (model.cosim.cold_start at N = 18.993, seed 1, noise on, 3500 cycles, on the committed ss set; a scratch run at commit e928d24, 31.22 us as in the bench), the gain loop runs 954 cycles and the move comes at cycle 2324. After the move the offset is within 5 ps of its settled mean (that of the last 200 cycles, as the lock rule takes it) from cycle 2683 (26.8 us) on, except for one cycle: cycle 3121, 5.15 ps from the mean. That one cycle sets the lock time of 31.22 us.

The offset after lock has a standard deviation of 1.20 to 1.38 ps at ss on every channel run (18.2, 18.6, 18.99, 18.999 and 19.0, cycles 2800 to 3500, seed 1). The same cold start at N = 18.993 with the noise off leaves 0.63 ps, mostly the DTC's code steps (an LSB of 1.77 ps at ss), so the noise adds about 1.2 ps. Of that, the edge jitter of the reference buffer, divider and DTC gives 0.63 ps, and the VCO's phase inside the loop and the pump's noise give the rest. Folded on the accumulator's wrap (143 cycles at N = 18.993), the mean offset moves by about ±1 ps, because the held gain word ends 0.27% below 64·Tvco/LSB (18807 against 18858). The 5 ps of the lock rule therefore sits 3.5 to 4 standard deviations from the settled mean. A single cycle past it, anywhere between 30 us and the end of the run, fails the case however early the loop settled.

## Attempt 1: a ramp of F during the move (not kept)

gincolt_ctrl was changed to step the modulator's F from the training fraction to the channel's by a fixed amount each reference cycle, with the sequencer holding the move state until the ramp ended. Cold starts were run at N = 18.99, 18.993, 18.998 and 18.999, seeds 1 and 2, with noise, at all three corners (scratch runs, scripts kept only in the run folder), for ramp steps of 4 to 64 counts a cycle and for the step as built:

| Step a cycle | Worst ss | Worst tt | Worst ff | Median ss | Median tt | Median ff |
|---|---|---|---|---|---|---|
| 4 | 29.94 | 28.94 | 30.71 | 29.54 | 27.17 | 28.27 |
| 8 | 28.99 | 26.89 | 26.70 | 27.95 | 25.73 | 25.57 |
| 16 | 27.91 | 25.98 | 26.09 | 26.78 | 25.17 | 25.04 |
| 32 | 27.24 | 25.67 | 25.78 | 26.28 | 24.93 | 24.19 |
| 64 | 30.73 | 25.54 | 29.21 | 26.62 | 24.81 | 24.46 |
| as built (one step) | 31.19 | 25.28 | 25.53 | 25.86 | 24.75 | 24.02 |

Lock times are in us. A ramp of 4 counts a cycle holds the offset near 37 ps for 400 cycles, as expected for a type II loop following a frequency ramp. The one-step move gives the lowest median at every corner. The worst cases move between seeds and steps, because they are single noise cycles past 5 ps, as above. The ramp removes the transient, but it does not make the runs settle earlier, and it does not remove the late outliers that cause the miss. It was not kept. The logic bench case stays in as a listed miss.

## What would cure it

Either a smaller offset noise after lock, or a held gain word closer to its best value, which would remove the ±1 ps that it adds at the wrap. The DTC's own edge jitter (0.59 ps at ss) is the largest white term, so the first belongs to the DTC's rework in its drawn part. Neither has been tried yet.
