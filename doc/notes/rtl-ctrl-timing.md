# gincolt_ctrl: long paths before layout

## Check

The logic was mapped with Yosys (synth, dfflibmap, abc -D 9500) on sky130_fd_sc_hd__ss_100C_1v60 and timed with OpenSTA at 10 ns with a 5% late derate, 2 ns of input and output delay and an ideal clock. This netlist has no buffering or resizing, so every figure below is pessimistic, and the reset net (437 loads) fails recovery until the flow buffers it. It is a design check, not the flow's slack.

## Failure

The first netlist had three register-to-register paths far past 10 ns:

| Path | Slack before | Slack after |
|---|---|---|
| gain scaling, restoring division (23-bit subtraction and multiplexer) | -5.3 ns | -4.5 ns |
| coder multiplier, acc × G to the code register | -3.5 ns | -2.6 ns |
| band search, count against 64N (subtraction, negation and comparison with the nearest count) | -6.6 ns | -1.0 ns |

## Fix

The band search registers the distance of each count and acts one edge after the count is read, and it forms both differences at once instead of negating one, so the subtraction and the comparison with the nearest count sit in separate cycles. The gain scaling holds each difference in a register and takes one quotient bit every two edges (it runs once a move, so 38 more cycles cost nothing). The division's own 23-bit subtraction and the coder's 16 × 16 multiplier, unchanged from the fractional path, are left to the flow's resizing. If the flow cannot close the multiplier, the product can be carried as a register instead (doc/notes/rtl-frac.md). These changes cost 213 cells (4178 against 3965).
