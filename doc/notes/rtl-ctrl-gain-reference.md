# Logic bench: the gain word's reference on a bowed DTC

## Design

A cold start passes when G lies within 1% of 64·Tvco/LSB. The LSB is the slope of a straight line fitted to the DTC's delays over the codes that the channel uses, codes 0 to about Tvco/LSB, which is solved together with its own range in benches/logic.py (ideal_gain).

## Failure

The first reference fitted its line over all 1024 codes. The measured curves bend down (doc/notes/dtc-bow.md), so the slope over the 480 to 1000 codes that a channel uses differs from the slope over the whole curve. At N = 18.99 the whole-curve reference was 30633, 18869 and 52698 at typical, ss and ff, while the words of lowest spur in the model bench are 30425, 18682 and 52581. With the logic of commit 12950f6 the logic bench failed eight cases on the measured sets, seven of them on this reference alone (G 1.1% to 1.6% below it at ss, 0.9% to 1.4% at typical and ff). The eighth, N = 18.993 at ss, also settled 31.1 us after the mode write.

## Fix

The line is fitted over the codes in use. It gives 30424, 18688 and 52569 at N = 18.99, within 0.05% of the words of lowest spur at every corner, and the same answers as before on a straight curve. No case, tolerance or channel was changed. The DTC gain of the case that starts G 10% low is set from the same reference, so that its start stays 10% low.

## Reference after a step of the DTC's gain

The cases at min(F, 65536 - F) = 600 step the DTC's gain by 1% either way 2 us after lock and want G within 0.4% of the word the stepped curve needs. The first check took that word as G 2 us after lock divided by the step. On the measured sets it failed at typical and ss in both directions, with G 0.5% to 0.8% from the word it wanted (logic bench on the measured sets, commit 6a38e79).

G had followed the step. At the end of the runs it lay within 0.06% of 64·Tvco/LSB on the stepped curve (30378 against 30388 and 30984 against 31002 at typical, 18669 against 18673 and 19049 against 19050 at ss), moving by less than 0.1% over the last 20 us. The step was followed within 10 us at typical and 16 us at ss, with more than 37 us of the run left after the step, so neither the loop's convergence time nor the run length was short. The word before the step was not settled. At F = 600 the channel trains at F = 63488, moves with G scaled, and trains on in place at the fine step, where each edge next to the wrap moves G by 8 units (0.03%). With no step of the DTC's gain (same seed), G in place lay 0.29% below its word at the move at typical and 1.07% below at ss, wandered to 0.55% and 0.75% below it 2 us after lock, and came within 0.15% of it only 14 us (ss) to 18 us (typical) after lock. The old reference inherited that error.

The check now takes the wanted word from the stepped curve, fitted over the codes in use as for a cold start, and keeps the 0.4%. G before the step is still printed with a failure. tests/test_logic.py checks that a word 1% off before the step passes when it ends on the stepped curve's word, and that a word 0.5% off it fails either way.
