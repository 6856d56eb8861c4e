# gincolt_ctrl: inputs from the analog blocks

## Failure

amp_high went straight into the tail trim's decision, which either steps the tail and reloads the step timer or moves to band search and starts the counting. A comparator that chatters at its threshold can be seen high by some of those flops and low by others, and a sequencer that has left the tail trim without setting its counting flag waits for a count that never starts. wide enabled the 8-bit count of wide cycles in each window without a flop in front, and early fed the offset and gain loops, whose decisions set many flops, in the same way.

## Fix

amp_high and amp_low pass two rising-edge flops. early and wide are taken by one falling-edge flop each, and that flop feeds the rising-edge flops of the loops, the window and the alignment directly as a half-cycle path. In lock early and wide settle within 1.5 ns of the rising edge, so the falling edge gives them 3.5 ns to settle further. A rising-edge stage was not added after the falling-edge flop. It would delay each decision by one more edge against the residue that the gain loop pairs it with, and the correlation at lag one changes sign for F between 16384 and 49152. On a scratch copy with that stage (F = 32768 and N = 18.37, DTC 2% long and 2% short) G ran to 65535 or 0 with a failed calibration on all three sets, while N = 18.2 and N = 18.6 at typical also failed to settle, as the mutant table in doc/notes/rtl-ctrl-mutants.md lists.

## Timing in the bench

The logic bench now writes every input 2 ns after the rising edge of clk_ref, so that early and wide are in place before the falling edge, as the sign flop's and the pfd's outputs are on silicon. A decision that judges the comparison at rising edge k still reaches the loops at edge k+1, as it did when the harness wrote inputs on the falling edge into rising-edge flops. The two flops on amp_high and amp_low delay every tail step by two edges, so the run meets the plant's noise at other moments, and the cold starts' lock times moved by up to 3.2 us either way. The longest is now 27.63 us (ff, N = 18.998) against 29.57 us on the same case at commit 0921d62 (logic bench, RTL around the model on the measured sets).

A case drives amp_high at random times on a 100 ps grid offset by 50 ps from every clock edge, with 0.3 to 9 ns between changes, through the first tail trim, and checks every tail decision against amp_high as it stood two rising edges before. RTL simulation gives every flop the same value of an input, so the split decision itself cannot be reproduced there. The check pins the two flops instead: a copy that reads amp_high directly fails it on all three sets.
