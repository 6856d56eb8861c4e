# gincolt_ctrl: cases against broken rules

## Failure

Copies of the RTL that widened the lock count to within three of 1152, raised the wide threshold of a loss of lock from 8 to 64 cycles, or deleted the tail's step up in lock passed every case of the logic bench. The restart after loss of lock, the input flops and the coder's product had no case either.

## Fix

Each rule now has a case that fails when the rule is broken. Every mutant below is a one-rule change applied to a scratch copy of the RTL at commit 8c5285e, never to the tree, and was run on the new cases and the typical cold starts (`python3 benches/logic.py --only relock,chatter,count_11,wide_,falling,gain_sign,cold_start_tt`, RTL in Icarus around the model on the measured parameter sets, plant noise on). The same 47 cases all pass on the unchanged RTL.

| Mutant | Cases that fail |
|---|---|
| a completed lock-detection window taken as the search's first count | relock at tt (no relock, 3 restarts, band 4 against 3) and ff (30.8 us, 2 restarts) |
| amp_high read by the tail trim without its two flops | amp_high chatter on all three sets (a tail decision on amp_high of the same edge) |
| early retimed by a rising-edge flop after the falling-edge one | gain sign at F = 32768 and N = 18.37 with the DTC long and short, all three sets (G at 65535, 65407, 128 or 0 and a failed calibration), relock and amp_high chatter on all three sets, and the typical cold starts at N = 18.2, 18.37 and 18.6 (the offset never settled) |
| lock on a count within three of 1152 | count held at 1150 and at 1154, from the closing of the loop and after lock, all three sets |
| loss of lock on wide in 64 cycles of a window | 8 wide cycles on all three sets, and relock on all three sets |
| loss of lock on wide in 7 cycles of a window | 7 wide cycles on all three sets |
| no tail step up in lock | falling swing on all three sets |
| the coder fed with the gain word one edge later | the code check in 40 of the 47 cases (up to 598 codes a run off acc·G/2^22 by one or two codes) |
| locked set only once both loops have finished | every typical cold start (locked rose 29 to 133 cycles after trained instead of ahead of it) |

The count held at 1150 or 1154 is put in place of freq_counter's reading by the bench's harness while the loop is closed, wide is held high by the harness for 7 or 8 cycles from the tenth cycle of a count window, and the frequency kick and the swing are hooks of the plant.
