# Phase detector reset delay

The reset pulse must be 150 to 250 ps at every corner. A reset path of plain gates spreads by a factor of about 1.7 between ff_1v89_m40c and ss_1v71_85c, which is more than the 1.67 that the window allows, and the first cut read 156 ps at the fast corner and 268 ps at the slow one.

Part of the delay is now an RC section in the reset path: a res_high_po of w = 0.35 um into the gate of a 0.7 um by 1 um nfet. The poly resistor and the gate oxide move less over the corners than the gate delays do, so the section lowers the spread of the whole pulse. Its size sets the centre of the window and should be changed only together with a run at both extreme corners.

| Corner | Reset pulse (ps) |
|---|---|
| tt_1v80_27c | 180 before the last resize |
| ss_1v71_85c | 229 before the last resize |
| ff_1v89_m40c | 156 |
