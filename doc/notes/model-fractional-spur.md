# Model: fractional spur at N = 18.99

## Design

The model bench measures the DTC's code-to-delay curve at the corner, runs gincolt_ctrl in Icarus around the edge-by-edge plant from a cold start at N = 18.99, and takes the spur from the last 2000 compared edges (fb minus ref). The edge error e leaves the output as -e·L through the loop, so the output's time deviation is the tone of e times |L| at the residue frequency (0.9995 MHz), and the spur is 20·log10(π·f_out·a·|L|). A second run moves the DTC's gain by 1% 2 us after lock and takes the spur over the last 20 us of its 140 us, after the gain loop has had time to follow.

## Failure

The specification's -42 dBc is missed at every corner (model bench, schematic netlist, commit 549cfb0, attempt 1). The gain words are those at the end of the cold start, the spur run and the drift run.

| Corner | Gain word at N = 18.99 | Best gain word for the measured curve | Gain word at N = 18.998 | Spur after trim | Spur after a 1% drift |
|---|---|---|---|---|---|
| tt_1v80_27c | 29977, 29933, 29717 | 30425 | 30262 | -36.1 dBc | -35.9 dBc |
| ss_1v71_85c | 29641, 23801, 18311 | 18682 | 18662 | -6.6 dBc | -40.2 dBc |
| ff_1v89_m40c | 36305, 33713, 30335 | 52581 | 52506 | -8.9 dBc | -6.9 dBc |

The measured DTC curve is not the limit. With the best gain word, the edge error left by the curve's own nonlinearity has a fundamental of 0.42 ps at typical, 0.27 ps at the slow corner and 0.61 ps at the fast one, which gives about -52, -56 and -46 dBc. The gain loop, trained in place at N = 18.99, settles 1.5% below that word at typical, wanders 2% to 59% from it at the slow corner and stays 31% to 42% below it at the fast corner, while the sign flop's trim walks up to 38 codes from the centre. The held channel N = 18.998, trained at F = 63488 and scaled, comes within 0.5% of the best word at every corner. The sign-sign correlation at a 1.0 us residue period, next to the loop's 1 MHz crossover, is therefore biased at typical and unstable at the slow and fast corners.

## Fix

None in the bench. The gain loop's behaviour at N = 18.99 belongs to gincolt_ctrl and the hold threshold of 600 (architecture, Fractional path). Training N = 18.99 at F = 63488 and scaling, as the held channels are, would come within 0.5% of the best word at every corner, but it gives up the background trim that a drift after lock needs. The row stays pending until the gain loop settles within 0.1% of the best word at every corner, and until the spur is taken on the extracted DTC.
