# Model: fractional spur at N = 18.99

## Design

The model bench measures the DTC's code-to-delay curve at the corner, runs gincolt_ctrl in Icarus around the edge-by-edge plant from a cold start at N = 18.99, and takes the spur from the last 2000 compared edges (fb minus ref). The edge error e leaves the output as -e·L through the loop, so the output's time deviation is the tone of e times |L| at the residue frequency (0.9995 MHz), and the spur is 20·log10(π·f_out·a·|L|). A second run moves the DTC's gain by 1% 2 us after lock and takes the spur over the last 20 us of its 140 us, after the gain loop has had time to follow.

## Failure

The specification's -42 dBc was missed at every corner in the first runs (model bench, schematic netlist, commit 549cfb0, attempt 1), was met at the typical and slow corners after the gain loop's rework (commit deb0b1f, attempt 2), was missed at every corner again with the logic of commit 12950f6 (attempt 3), and is met at every corner with the gain loop weighing the edges next to the accumulator's wrap (attempt 7). The gain words are those at the end of the cold start, the spur run and the drift run, and the spur is the worse of the last two.

| Corner | Attempt | Gain word at N = 18.99 | Best gain word for the measured curve | Gain word at N = 18.998 | Spur |
|---|---|---|---|---|---|
| tt_1v80_27c | 1 | 29977, 29933, 29717 | 30425 | 30262 | -35.9 dBc |
| ss_1v71_85c | 1 | 29641, 23801, 18311 | 18682 | 18662 | -6.6 dBc |
| ff_1v89_m40c | 1 | 36305, 33713, 30335 | 52581 | 52506 | -6.9 dBc |
| tt_1v80_27c | 2 | 30342, 30335, 30037 | 30425 | 30400 | -48.3 dBc |
| ss_1v71_85c | 2 | 18560, 18551, 18354 | 18682 | 18668 | -42.9 dBc |
| ff_1v89_m40c | 2 | 51917, 51880, 51237 | 52581 | 52693 | -35.3 dBc |
| tt_1v80_27c | 3 | 30221, 30162, 29815 | 30425 | 30442 | -39.8 dBc |
| ss_1v71_85c | 3 | 18564, 18540, 18335 | 18682 | 18585 | -41.1 dBc |
| ff_1v89_m40c | 3 | 51451, 51416, 50913 | 52581 | 52340 | -32.4 dBc |
| tt_1v80_27c | 7 | 30406, 30406, 30102 | 30425 | 30442 | -51.0 dBc |
| ss_1v71_85c | 7 | 18676, 18676, 18505 | 18682 | 18585 | -56.1 dBc |
| ff_1v89_m40c | 7 | 52408, 52451, 51974 | 52581 | 52343 | -46.0 dBc |

The measured DTC curve is not the limit. With the best gain word, the edge error left by the curve's own nonlinearity has a fundamental of 0.42 ps at typical, 0.27 ps at the slow corner and 0.61 ps at the fast one, which gives about -52, -56 and -46 dBc. In the first runs the gain loop, trained in place at N = 18.99, settled 1.5% below that word at typical, wandered up to 59% from it at the slow corner and stayed 31% to 42% below it at the fast corner, while the sign flop's trim walked up to 38 codes from the centre. The held channel N = 18.998, trained at F = 63488 and scaled, came within 0.5% of the best word at every corner. The sign-sign correlation at a 1.0 us residue period, next to the loop's 1 MHz crossover, was therefore biased at typical and unstable at the slow and fast corners.

With the gain loop weighing its decisions over windows of 32 and ending its training after the fine step (attempt 2), it settled within 0.3% of the best word at typical and 0.7% at the slow corner, but 1.3% below it at the fast corner, where the loop is widest (1.29 MHz at N = 18.99) and |L| at the spur is 1.33. A 1.3% gain error on a 526 ps period leaves a sawtooth of 6.8 ps peak to peak, whose fundamental of 2.2 ps gives about -35 dBc there. With the logic of attempt 3 the word lies 0.9% to 2.2% below the best one at every corner, and after the 1% drift it follows the new best word (the old one divided by 1.01) with the same bias, so the drift run is no better.

## Cause

The bias came from the sign-sign rule itself, not from the DTC's bow alone. Runs of the plant at N = 18.99 with the gain word held fixed (noise off, the loop started in lock, the parameter sets of tests/cases/model_params_*.json) show how the edge error follows the residue. At N = 18.99 the accumulator falls by 655 a cycle and wraps once in 100 cycles, and a gain error leaves a step in the edge error at the wrap. The loop absorbs that step within about 20 cycles, so over the other 80 the edge error hardly depends on the gain word and its sign follows the DTC's bow and the loop's own tracking of the slow ramp. With the gain word 2% low at typical, the mean edge error in the eighths of the residue's range runs from -1.7 ps to +0.1 ps over the first twelve eighths and from -1.5 ps to -11.1 ps over the last four, which are the cycles just after the wrap.

A rule that counts every decision alike therefore weighs mostly edges that carry no gain information. The table gives the mean direction that each rule asks for with the gain word held off the word of lowest spur, for an ideal threshold at the median of the edges it weighs. A positive value raises G.

| Corner | Gain word against the best | Spur | Every edge | Edges in the outer eighths |
|---|---|---|---|---|
| tt_1v80_27c | -0.5% | -45.0 dBc | -0.05 | +0.90 |
| tt_1v80_27c | -0.25% | -49.1 dBc | -0.17 | +0.50 |
| tt_1v80_27c | 0 | -52.3 dBc | -0.35 | -0.35 |
| tt_1v80_27c | +0.25% | -49.0 dBc | -0.61 | -1.00 |
| ss_1v71_85c | -0.25% | -50.5 dBc | +0.04 | +0.65 |
| ss_1v71_85c | +0.25% | -51.0 dBc | -0.34 | -0.51 |
| ff_1v89_m40c | -1% | -38.7 dBc | -0.23 | +1.00 |
| ff_1v89_m40c | -0.25% | -46.2 dBc | -0.49 | +0.17 |
| ff_1v89_m40c | 0 | -47.9 dBc | -0.71 | -0.91 |

Every edge asks for a lower word until it lies 1% or more below the best one at typical and at ff, which is the bias of attempt 3. The edges whose residue lies in the outer eighth on either side of the wrap (the last 12 and the first 12 cycles of a period) change sign within 0.25% of the best word at every corner, because the step at the wrap reaches them before the loop can respond. A threshold at the median of every edge leaves those decisions on one side at ff, where the rule then asks for nothing from 1% to 0.25% below the best word, so the offset loop must be centred on the same edges. The DTC's bow is not the limit, so no piecewise-linear correction is needed in the coder.

## Fix

On a slow residue trained in place (min(F, 65536 - F) from 600 to 2047), the gain loop takes its decisions only from edges whose residue lies in the outer eighth of its range on either side, and each of them steps four times as far, so that G moves as fast a cycle as before. The offset loop counts the same decisions whenever the gain loop weighs edges this way. Training at the fraction 2048 from the integer keeps the rule over every edge, because its 32-cycle residue is far above the loop's bandwidth. The fine stage of state 9 lasts 2.56 us instead of 1.28 us, which brings the held channels' words at ss within 0.4% (doc/notes/rtl-ctrl-gain-training.md, item 9). In mode 1 a channel trained in place always runs at the fine step, and the rule at coarser steps serves mode 2, which starts in place from the override word at the coarsest step. There, at min(F, 65536 - F) = 600 on the ff set, the rule over every edge ran G to its end from 3% on either side of its word, while the edge rule brings it within 0.5%.

Attempts 4 to 7 were measured with the model bench's spur and drift cases (benches/pll.py, cold_start_cases and spur_dbc) run on the stored parameter sets from the runs at 12950f6, which the bench measures afresh at each corner, and attempt 7 was then confirmed by the model bench itself. The logic bench was run on the same sets.

| Attempt | Change | Spur tt, after trim and after drift | Spur ss | Spur ff | Logic bench |
|---|---|---|---|---|---|
| 4 | outer eighths on every fractional channel from the fine step on, offset loop on the same edges | -50.9, -51.8 dBc | -55.4, -55.9 dBc | -46.4, -47.2 dBc | 2 of 95 failed |
| 5 | as 4, on slow residues only (the training fraction included), from a step below 32 units | -52.3, -52.0 dBc | -56.1, -56.5 dBc | -46.6, -47.4 dBc | 2 of 95 failed |
| 6 | windows closed on cycles, edges stepping four times as far, the rule at the training fraction or in place only | | | -42.9 to -46.0 dBc | slow channels only, 1 failed in each variant |
| 7 | in place only, edges stepping four times as far, fine stage of 2.56 us | -51.0, -51.8 dBc | -56.1, -56.4 dBc | -46.0, -47.3 dBc | 0 of 95 failed |

Attempt 4 also weighed the edges of fast residues. At N = 18.6 the residue takes five values and only one of them lies in the outer eighths, so the decisions there carried no sign, and after the channel write from N = 18.37 G drifted 1.2% off; N = 18.993 at ss never settled within 5 ps. Attempt 5 counted its windows on taken decisions, so at the training fraction the step adapted a quarter as fast, state 9 ran to its 10.24 us limit and N = 18.999 at ff ended 1.2% low. In attempt 6, with the edge rule at the training fraction, N = 18.999 at ff still ended 1.3% low, and without it the words trained at ss ended 0.6% to 0.7% low, so N = 18.993 settled 31.0 us after the mode write. In place only and without the larger step, G at ff was still climbing at the end of the spur run (-42.9 dBc).

The model bench itself (schematic netlist, RTL of commit ea5112f, unchanged through 57c625d) gives the figures below for attempt 7. The later change of commit aaefecb acts in mode 2 alone, and the spur and drift runs at ff repeat to the same gain words with it.

| Corner | Spur after trim | Spur after the 1% drift | Lock time, N = 18.2 to 19.0 |
|---|---|---|---|
| tt_1v80_27c | -51.0 dBc | -51.8 dBc | 13.0 to 27.5 us |
| ss_1v71_85c | -56.1 dBc | -56.4 dBc | 13.7 to 27.8 us |
| ff_1v89_m40c | -46.0 dBc | -47.3 dBc | 13.9 to 25.0 us |

The word at the end of the spur run lies within 0.25% of the best word at every corner, and after the drift it follows the new best word (the old one divided by 1.01) to within 0.2%. The longest lock time is 27.8 us (N = 18.998 at ss), which includes the fine stage of 2.56 us. The spur is now taken on the extracted DTC, whose [[cell]] carries the layout key (design review S6).
