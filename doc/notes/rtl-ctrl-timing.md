# gincolt_ctrl: long paths before layout

## Check

The logic was mapped with Yosys (synth, dfflibmap, abc -D 9500) on sky130_fd_sc_hd__ss_100C_1v60 and timed with OpenSTA at 10 ns with a 5% late derate, 2 ns of input and output delay and an ideal clock. The mapped netlist was also sized by OpenROAD (repair_design and repair_timing on the netlist alone, with near-zero wire RC because nothing is placed). Both are design checks, not the flow's slack, and the unsized figures are pessimistic.

## Failure

The first netlist had three register-to-register paths far past 10 ns before sizing:

| Path | Unsized slack, first | Unsized slack, now | Sized slack, now |
|---|---|---|---|
| band search, count against 64N (subtraction, negation and comparison with the nearest count) | -6.6 ns | -1.2 ns | met |
| gain scaling, restoring division (23-bit subtraction and multiplexer) | -5.3 ns | -1.8 ns | met |
| coder, acc × G to the code register | -3.5 ns | -2.6 to -3.5 ns | -1.8 ns |

## Fix

The band search registers the distance of each count and acts one edge after the count is read, and it forms both differences at once instead of negating one, so the subtraction and the comparison with the nearest count sit in separate cycles. The gain scaling takes one quotient bit every two edges (it runs once a move, so 38 more cycles cost nothing) and splits its subtraction at bit 11, with the borrow held between the two edges.

The coder's 16 × 16 multiplier, unchanged from the fractional path, is the one path left. Splitting it into two 16 × 8 products a cycle ahead of their sum (with the accumulator run one edge ahead) gave the same sized slack, -1.4 ns against -1.4 ns for the single product in that run, because Yosys builds each product as an array of ripple adders, so it was not kept. If the flow cannot close the coder at its slow corner, the product can be carried as a register instead (doc/notes/rtl-frac.md), which leaves a four-operand addition in the cycle.
