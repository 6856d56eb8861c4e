# Phase detector reset delay

The reset pulse must be 150 to 250 ps at every corner. A reset path of plain gates spreads by a factor of about 1.7 between ff_1v89_m40c and ss_1v71_85c, which is more than the 1.67 that the window allows. The first cut read 156 ps at the fast corner and 268 ps at the slow one.

Part of the delay is an RC section in the reset path: a res_high_po of w = 0.35 um into the reset inverter's gate, with a 0.7 um by 1 um nfet used as a capacitor. The poly resistor and the gate oxide move less over the corners than the gate delays do. The section sets the centre of the window. Its length must be changed only together with runs at both extreme corners, and so must any change of the output stages, which load the same loop.

## Slow corner past the window

After the pump's enable gates joined the detector's loop, the bench read 252 ps at ss_1v71_85c (208 ps at typical and 164.5 ps at ff). Runs of the detector alone at zero edge offset, with the pump as its load, show that the narrower pulse is dn at every corner and that the spread cannot be closed with the resistor alone.

| Resistor length (um) | tt_1v80_27c (ps) | ss_1v71_85c (ps) | ff_1v89_m40c (ps) |
|---|---|---|---|
| 0.5 | 145.0 | 184.6 | 105.6 |
| 2.5 | 185.1 | 229.2 | 140.7 |
| 3.9 | 212.6 | 260.4 | 164.5 |
| 8 | 288.5 | 346.3 | 230.4 |

The gate part of the delay spreads by 1.75 and the RC part by 1.30, and with 3.9 um the two together left a window of only about 4 ps at either end. The nand's pull-downs (6 um), the reset inverter's pfet (12 um) and the flops' reset pull-downs (6 um) were widened, which shortens the gate part to 138 ps at typical and puts more gate capacitance behind the resistor. The resistor is now 3.15 um long.

The pulse width also bends where ref and fb swap order, so a lock run taken 14 ps from the lock point read 185 ps at ff where 172 ps was right. The bench now takes the widths from a run placed at the zero-charge point that its static error search has found.

## Results

Runs of the pump bench on the schematic, one at each corner with no mismatch:

| Corner | Reset delay (ps) |
|---|---|
| tt_1v80_27c | 201.9 |
| ss_1v71_85c | 243.6 |
| ff_1v89_m40c | 160.4 |

The margin is about 6 ps at ss and 10 ps at ff. A larger cure would take a delay that does not follow the process, which the kit's passive devices do not give, since the resistor and capacitor corners move with the process corner.
