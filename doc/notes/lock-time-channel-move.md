# Lock time at the slow corner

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

## Seeds

Twenty seeds of the same cold start at each corner (scratch runs at commit 4bb835b on the committed parameter sets, noise on, 3500 cycles) show how often the rule is missed by such a cycle:

| Corner | N = 18.37 | N = 18.993 | N = 18.998 |
|---|---|---|---|
| ss_1v71_85c | 1 of 20 past 30 us (32.43 us) | 4 of 20 (one never within 5 ps at the end) | 2 of 20 (32.01 us) |
| tt_1v80_27c | 0 of 20 | 0 of 20 | 0 of 20 |
| ff_1v89_m40c | 0 of 20 | 0 of 20 | 0 of 20 |

So the miss was not particular to the channel move. At ss a few percent of all cold starts fail on a single cycle of noise.

The noise was split by source in the same cold start at N = 18.37 at ss (seeds 1 to 3, cycles 2000 to 3500, each source removed in turn). The offset's standard deviation of 1.36 ps had, in power, 0.84 ps from the pump's current noise, 0.66 ps from the VCO, 0.64 ps from the edge jitter and 0.56 ps that stays with the noise off.

## Attempt 2: the pump's noise in the plant, part by part

The pump's share was too large, because the plant drew the pump's whole current noise (its density with the switches conducting, taken as white at its median over the grid) during the up and down pulses. At ss that median, 1.32e-20 A²/Hz, lies in the flicker region: the pulsed white part is 2.4e-21 A²/Hz, and the flicker part rises from 2.9e-21 at 1 MHz to 9.6e-19 A²/Hz at 1 kHz. White noise drawn during the pulses enters with the duty d, about 0.025. The flicker is nearly constant over a pulse, so it enters with d², as the jitter estimate already takes it. The plant therefore counted the pump's flicker about 1/d, or 40 times, too strongly.

The plant now draws the pulsed white part during the pulses, and the always-on part plus d² times the pulsed flicker all the time while the pump runs, each taken as white at its median as before, with d from the reset delay and the static error as in the jitter estimate. A set without the split parts is refused when the noise is on. The design is unchanged. tests/test_model_plant.py checks the densities (a duty in place of its square fails) and that none of the pump's noise reaches vctrl while cp_en is low.

With this plant, the offset at N = 18.37 at ss has a standard deviation of 1.08 ps. The 20 seeds at each corner and channel of the table above were run again (commit 4bb835b with the plant change, scratch). None of the 180 cold starts was past 30 us, and the worst was 27.60 us at ss and N = 18.993. `python3 benches/logic.py` on the committed parameter sets passed all 149 cases and the reset test, with cold_start_ss_18.993 at 24.60 us. The model's rows from its co-simulations, computed on the committed sets (model.figures.model_rows, scratch), are unchanged apart from lock_time. Its worst lock times moved from 25.09, 26.82 and 24.43 us to 24.19, 25.84 and 27.04 us at tt, ss and ff.

In the clean-clone CI run at commit e36d96a, the logic bench passed all 149 cases and the reset test, and the model bench's lock_time row gave 25.09, 26.43 and 27.02 us at tt, ss and ff, met at every corner.

## Margin left

The rule still sits about 4.6 standard deviations from the settled mean at ss. A lower offset noise or a held gain word closer to its best value would widen that. The DTC's edge jitter (0.59 ps at ss) and its code steps (an LSB of 1.77 ps) are the largest terms left, and they belong to the DTC's rework in its drawn part.
