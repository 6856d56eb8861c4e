# First divider period of the testbench

The testbench places each change of s relative to the divider edge it serves, and it finds the edges from a short first run with s held. Its first version took the first div_out edge as the start of the schedule. That edge ends a period cut short by the start of the simulation, so the whole schedule sat one period early and five periods failed their count at tt_1v80_27c although the divider was right.

The schedule now starts at the second div_out edge, and the counts start there too. The testbench also fails when the first scheduled edge moves by more than a quarter of an input cycle between the two runs, because the changes of s would then no longer sit where they are meant to.
