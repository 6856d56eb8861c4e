# Start-up gain at the slow corner

The first core had M1 at 400/0.15 um and M3 at 20/0.15 um with C1 = C2 = 8.3 pF. Its start-up gain n(1−n)(gm1 + (1 + C1/C2)gm3)Rp was 2.2 at typical but 1.43 at ss_1v71_85c, and the core's measured small-signal conductance gave a loop gain of only 1.13 there. The amplitude law then missed by 32% at the slow corner, because the core was barely above start-up and not in its current-limited regime.

The cause is the tank. With the series resistance of the coil fixed by Q = 9.0 at 85 C, Rp to the centre tap falls with the square of frequency and is about 90 Ohm in the lowest band at the slow corner, well below the 133 Ohm that the plan had assumed. The gm/ID of M1 is also low at 85 C with 1 V of body bias.

M1 was widened to 1000 um and M3 to 120 um. A wider M3 runs deeper in triode at the same current, and its gm per mA grows as its drain-source voltage falls, so gm3 rose from 7.7 to 27 mS. The start-up gain is now 2.61 at the slow corner (1.90 from the measured conductance). C1 and C2 were reduced to 6.9 pF to win back the capacitance of the wider M1, and the startup factor error rose from 4.6% to 14% because the formula leaves out the drain conductance of the triode pair.

An earlier trial with M3 at 100 um and a narrow M1 did not oscillate at all. The tail rose to 0.74 V and the 16 mS drain conductance of M3 loaded the feedback node.
