# gincolt_ctrl: long paths before layout

## Check

The logic was mapped with Yosys (synth, dfflibmap, abc -D 9500) on sky130_fd_sc_hd__ss_100C_1v60 and timed with OpenSTA at 10 ns with a 5% late derate, 2 ns of input and output delay and an ideal clock. The mapped netlist was also sized by OpenROAD (repair_design and repair_timing on the netlist alone, with near-zero wire RC because nothing is placed). Both are design checks, not the flow's slack, and the unsized figures are pessimistic.

## Failure

The first netlist had three register-to-register paths far past 10 ns before sizing:

| Path | Unsized slack, first | Unsized slack, now | Sized slack, now |
|---|---|---|---|
| band search, count against 64N (subtraction, negation and comparison with the nearest count) | -6.6 ns | -1.2 ns | met |
| gain scaling, restoring division (23-bit subtraction and multiplexer) | -5.3 ns | -1.8 ns | met |
| coder, acc × G to the code register | -3.5 ns | -2.6 to -3.5 ns | -1.8 ns (before the carry-save rows) |

## Fix

The band search registers the distance of each count and acts one edge after the count is read, and it forms both differences at once instead of negating one, so the subtraction and the comparison with the nearest count sit in separate cycles. The gain scaling takes one quotient bit every two edges (it runs once a move, so 38 more cycles cost nothing) and splits its subtraction at bit 11, with the borrow held between the two edges.

The coder's 16 × 16 multiplier was the one path left. Splitting it into two 16 × 8 products a cycle ahead of their sum gave no gain, because Yosys builds each product as an array of ripple adders. The coder now reduces the sixteen partial products to two rows by hand-written 3:2 carry-save adders, six levels with no carry chain, registers the rows, and adds them into the code at the next edge, with the accumulator run one edge ahead (doc/notes/rtl-frac.md). On gincolt_frac alone, mapped on ss_100C_1v60 (synth, dfflibmap, abc -D 9500) and timed by OpenSTA at 10 ns with a 5% late derate and 2 ns of input and output delay, unsized, the worst setup slack is +0.44 ns, against -2.86 ns for the single-cycle product in the same check (commit 8c5285e against 0921d62). The flow's slack at its own corners is still to come.
