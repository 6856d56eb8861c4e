# Model: fractional spur at N = 18.99

## Design

The model bench measures the DTC's code-to-delay curve at the corner, runs gincolt_ctrl in Icarus around the edge-by-edge plant from a cold start at N = 18.99, and takes the spur from the last 2000 compared edges (fb minus ref). The edge error e leaves the output as -e·L through the loop, so the output's time deviation is the tone of e times |L| at the residue frequency (0.9995 MHz), and the spur is 20·log10(π·f_out·a·|L|). A second run moves the DTC's gain by 1% 2 us after lock and takes the spur over the last 20 us of its 140 us, after the gain loop has had time to follow.

## Failure

The specification's -42 dBc was missed at every corner in the first runs (model bench, schematic netlist, commit 549cfb0, attempt 1), was met at the typical and slow corners after the gain loop's rework (commit deb0b1f, attempt 2), and is missed at every corner again with the logic of commit 12950f6 (attempt 3). The gain words are those at the end of the cold start, the spur run and the drift run, and the spur is the worse of the last two.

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

The measured DTC curve is not the limit. With the best gain word, the edge error left by the curve's own nonlinearity has a fundamental of 0.42 ps at typical, 0.27 ps at the slow corner and 0.61 ps at the fast one, which gives about -52, -56 and -46 dBc. In the first runs the gain loop, trained in place at N = 18.99, settled 1.5% below that word at typical, wandered up to 59% from it at the slow corner and stayed 31% to 42% below it at the fast corner, while the sign flop's trim walked up to 38 codes from the centre. The held channel N = 18.998, trained at F = 63488 and scaled, came within 0.5% of the best word at every corner. The sign-sign correlation at a 1.0 us residue period, next to the loop's 1 MHz crossover, was therefore biased at typical and unstable at the slow and fast corners.

With the gain loop weighing its decisions over windows of 32 and ending its training after the fine step (attempt 2), it settled within 0.3% of the best word at typical and 0.7% at the slow corner, but 1.3% below it at the fast corner, where the loop is widest (1.29 MHz at N = 18.99) and |L| at the spur is 1.33. A 1.3% gain error on a 526 ps period leaves a sawtooth of 6.8 ps peak to peak, whose fundamental of 2.2 ps gives about -35 dBc there. With the logic of attempt 3 the word lies 0.9% to 2.2% below the best one at every corner, and after the 1% drift it follows the new best word (the old one divided by 1.01) with the same bias, so the drift run is no better.

## Fix

None in the bench. The gain loop's behaviour at N = 18.99 belongs to gincolt_ctrl and the hold threshold of 600 (architecture, Fractional path). The row stays pending until the gain loop settles within 0.1% of the best word at every corner, and until the spur is taken on the extracted DTC.
