# Phase detector reset delay

The reset pulse must be 150 to 250 ps at every corner. A reset path of plain gates spreads by a factor of about 1.7 between ff_1v89_m40c and ss_1v71_85c, which is more than the 1.67 that the window allows. The first cut read 156 ps at the fast corner and 268 ps at the slow one.

Part of the delay is now an RC section in the reset path: a res_high_po of w = 0.35 um and l = 3.9 um into the reset inverter's gate and a 0.7 um by 1 um nfet used as a capacitor. The poly resistor and the gate oxide move less over the corners than the gate delays do, which brings the spread down to about 1.62. The window then leaves only a few picoseconds at either end.

| Corner | Reset pulse (ps) |
|---|---|
| tt_1v80_27c | 199 |
| ss_1v71_85c | 247 |
| ff_1v89_m40c | 153 |

The section sets the centre of the window. Its length must be changed only together with runs at both extreme corners, and so must any change of the output stages, which load the same loop.
