# Phase detector window output

## Design

The output wide tells the lock detector that the phase error has left a window of about 1 ns. Each side of the detector has a delay line and a true single-phase flop. The delayed ref clocks the flop that samples up, and the delayed fb clocks the flop that samples dn. In lock both pulses have ended long before the sampling edge, so both flops read 0. When ref leads fb by more than the window, up is still high at the delayed ref edge. When fb leads by more than the window, dn is still high at the delayed fb edge. wide is the nand of the two inverted samples, so it is asserted from about 1.5 ns after the edge that set the pulse until the next sample one reference cycle later. The logic reads it on clk_ref.

Each delay line is four inverters with two poly resistors (res_high_po, 0.35 by 23 um) into nfet gate capacitors (2 by 2 um). The resistors set most of the delay because they spread less over the corners than the gates do. The lines hang on the buffered inputs refi and fbi through minimum inverters, and the flops sample the outputs up and dn, so neither adds load inside the reset loop.

The flops are dynamic and are refreshed every reference cycle. If the reference stops, wide is not defined, but the logic that reads it is clocked by the same reference.

## Window

The window is the edge offset at the detector's inputs beyond which wide is asserted. The pump bench finds it by bisection over single-edge runs of the full bench circuit (bias, reference buffer, detector, pump and filter at vctrl 0.85 V), seven runs a side, so it is known to about 16 ps. Both sides are printed as pump.window_ns and held to the project's row of 0.7 to 1.5 ns.

| Corner | ref leading (ns) | fb leading (ns) |
|---|---|---|
| tt_1v80_27c | 1.067 | 1.083 |
| ss_1v71_85c | 1.290 | 1.313 |
| ff_1v89_m40c | 0.892 | 0.914 |

These figures come from the schematic, in the pump bench's run at each corner with no mismatch. A resistor length of 20 um gave 0.78 ns at ff and 26 um gave 1.43 ns at ss, and 23 um leaves about 0.2 ns at either end.
