# Bias start-up

The beta multiplier (10 uA a branch, k = 4, 8.5 kOhm) is started by a weak pfet that lifts the node `start`, which turns on an nfet pulling `pbias` down. Once `nbias` rises, a sense nfet pulls `start` low again and the kick is removed. Both the pull-up and the kick are held off while en is low.

## False operating point

In the first cut the sense nfet was 1 um wide. Its current at the working `nbias` of 0.73 V was no larger than the pull-up's, so `start` stayed at 1.5 V and the kick kept injecting current from `pbias` into `nbias`. The loop settled at a second operating point with every output at a third of its value (33 uA instead of 100 uA into the VCO load), while a DC operating point from the same netlist showed the right currents. The sense nfet is now 4 um wide and pulls `start` below 10 mV at every corner.

## Slow rise

With the kick feeding `nbias`, the currents took 930 ns after the end of the supply ramp to come within 5%, because the kick turned off as soon as `nbias` passed the sense threshold and the rest of the rise was left to the loop's own gain at a few microamps. The kick now pulls `pbias` to ground, so the mirrors start from above their working point and the loop settles downward. The same ramp now settles in 72 ns at typical and 159 ns at ss_1v71_85c. The pump reference is the slowest output, since its amplifier has to slew `amp_out` down from VDD.

## Model range

A 20 um long pull-up stopped plain ngspice at ss with a negative Pclm in its model bin. signoff runs with model checks off, so the error did not show there. The pull-up is 8 um long, which is inside the checked range.
