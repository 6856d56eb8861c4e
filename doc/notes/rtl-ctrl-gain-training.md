# gincolt_ctrl: gain training from large starting errors

## Design

The gain word starts at 34409, which is 64·Tvco/LSB at N = 18.6 for a 1 ps LSB. The DTC's LSB is about 1.1 ps at typical, 0.64 ps at ff (654 ps over 1023 codes) and near 1.5 ps at ss, so the word that the loop must reach lies from about 22,000 to 56,000, up to 45% away from the start. The logic bench's lock time limit is 30 us from the mode write.

## Failures

All figures are logic-bench cold starts on the planned parameter sets of tests/cases/logic/ (not measured), with the plant's noise off unless stated.

1. Fixed coarse, middle and fine stages of 2.56 us each (steps 16, 4 and 1) trained N = 18.37 at typical in 13 us, but the held channels landed at 26.2 us, and at ff the word had not moved far enough when the stages ran out.
2. Steps of 128, 16 and 2 with a move to the next step on each reversal of a 32-decision window failed 8 of 24 cold starts. At N = 18.99 the residue period is 100 cycles, so a window of 32 saw a third of a period and reversed by itself. At the training fraction (a 32-cycle period) a step of 128 a cycle overshot by more than 1,500 units before a window reversed.
3. An adaptive step (halved on a reversal, doubled after three windows in one direction) over windows of 64 decisions that close where the residue rises through its middle, so that they hold whole periods, passed 21 of 24. N = 18.99 at ss and ff still ended 10 to 17% off. A 1 us residue is at the loop's bandwidth, it correlates weakly, and steps of 64 to 128 a cycle shift the mean DTC delay faster than the loop follows.
4. Training every channel with min(F, 65536 - F) < 2048 first at the fraction 2048 away (F = 63488 near N = 19), then moving it with G scaled by N and training on in place at the fine step, passed 22 of 24, and 21 of 24 with the step doubled after two windows in one direction instead of three. The held channels at ss ended 1.2 to 1.5% off, enough for a 7 ps sawtooth on the slow residue.
5. The offset loop had reached its 1-code step while the spread of offsets from a wrong gain word was still 300 ps wide, so it tracked the median at 0.03 codes a cycle and sat 30 ps off while G trained, which weakened the correlation. Holding the offset loop at 8-code steps while the gain step is 32 or more, and at 2-code steps until the gain step is fine, passed 24 of 24 with lock times of 13.4 to 28.5 us.
6. With the plant's noise on, N = 18.99 at ss wandered between 1.4% low and 0.3% high in lock. Three windows in one direction kept doubling the step back up to 128. Three bits of G below the coder's word (steps down to 1/8) and a step that never grows past 2 units in lock hold it within 0.6%, and all 24 cold starts pass with lock times of 13.4 to 29.2 us.

7. State 9 waited 2.56 us at the fine step however late the step got there, so N = 18.99 at typical took 28.8 us once the plant's preset switch settled faster. A fine stage of 1.28 us inside a hard 10.24 us limit on the state gives 13.5 to 26.7 us over the 24 cold starts.

8. With the plant's noise on, the held channels at ff reached a gain within 0.2% in 4 us but stayed in state 9 until its 10.24 us limit: near the optimum the windows of 64 decisions reversed at random, the step halved on half of them and doubled on a quarter, so it took about 24 windows to come down from 128 to 2 units. Windows of 32 decisions (one period at the training fraction) and doubling only after three windows in one direction bring the slowest cold start (N = 18.999 at ff) to 24.3 us, and 25.3 us at most over two more noise seeds.

9. On the measured parameter sets, N = 18.99 trained in place settled 0.9% to 2.2% below the word of lowest spur, because the sign decisions away from the accumulator's wrap follow the DTC's bow and the loop's tracking of the slow residue (doc/notes/model-fractional-spur.md). On a slow residue trained in place, the loop now takes its decisions only from the edges in the outer eighth of the residue's range on either side, each with four times the step, and the offset loop counts the same decisions. The held channels trained at ss with the rule over every edge still ended 0.6% to 0.7% low after a 1.28 us fine stage, and N = 18.993 settled 31 us after the mode write. A fine stage of 2.56 us brings them within 0.4%, and every cold start on the measured sets settles in 13.1 to 28.4 us.

## Fix

The gain loop of items 6, 8 and 9, with the training of item 4, the offset steps of item 5, the state limit of item 7 with the fine stage of item 9, and the phase alignment before the loop closes (doc/notes/rtl-ctrl-loop-start.md). The slowest cold start on the measured sets (N = 18.99 at ss) settles 1.6 us inside the limit.
