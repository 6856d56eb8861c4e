# gincolt_ctrl: closing the loop and starting the offset loop

Figures are logic-bench style cold starts at N = 18.999 on the plan's nominal parameters (model/params.py nominal(), not measured), plant noise off.

## Failures

The first sequence closed the loop straight after the VCO-gain count at vhi, so the control voltage started near 1.15 V for every channel. The loop took three count windows (4 us) to show lock.

Closing from the preset nearest the target cut that to two windows, but the offset was still settling from +65 ps when the offset loop started. Its coarse steps followed the settling mean up to trim 192, its 1-code steps then took about 2,000 cycles to come back to 128, and the offset state lasted 7.3 us. The offset settled 26.4 us after the mode write.

## Fix

The sequencer keeps the distance of the counts at vlo, vmid (the chosen band's search count) and vhi from the target, and closes the loop from the nearest preset after 0.3 us of settling. The offset loop moves back to a coarser step after three windows in one direction, so that it follows a mean that is still settling. The offset state then lasted 2.5 us and the offset settled 22.3 us after the mode write.
