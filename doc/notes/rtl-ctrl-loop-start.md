# gincolt_ctrl: closing the loop and starting the offset loop

Figures are logic-bench style cold starts at N = 18.999 on the plan's nominal parameters (model/params.py nominal(), not measured), plant noise off.

## Failures

The first sequence closed the loop straight after the VCO-gain count at vhi, so the control voltage started near 1.15 V for every channel. The loop took three count windows (4 us) to show lock.

Closing from the preset nearest the target cut that to two windows, but the offset was still settling from +65 ps when the offset loop started. Its coarse steps followed the settling mean up to trim 192, its 1-code steps then took about 2,000 cycles to come back to 128, and the offset state lasted 7.3 us. The offset settled 26.4 us after the mode write.

## Fix

The sequencer keeps the distance of the counts at vlo, vmid (the chosen band's search count) and vhi from the target, and closes the loop from the nearest preset after 0.3 us of settling. The offset loop moves back to a coarser step after three windows in one direction, so that it follows a mean that is still settling. The offset state then lasted 2.5 us and the offset settled 22.3 us after the mode write.

## Phase at the close

With the plant's noise on and the windows above, the loop still took two or three count windows to show lock from the nearest preset, because it closed at a random phase and slipped cycles. Waiting for wide to read low before closing did not help: a preset close to the target moves the phase by 2.5 ps a cycle, so the 200-cycle wait ran out 3.2 ns away. The divider therefore runs on the modulator from the end of the gain count, and while wide reads high, one divider cycle in four is lengthened or shortened by a VCO cycle, in the direction that early gives. A step every eighth cycle lost to a preset 13.5 MHz off at ff (71 ps a cycle against 452 ps a step); a step every fourth cycle wins. A shortening waits for a cycle of modulus 19, which at N = 18.2 comes every fifth cycle. The loop now shows lock in its first count window in 16 of the 24 cold starts and in its second in the others, six of them at ff, where the gain is highest and the preset lies farthest from the target.
