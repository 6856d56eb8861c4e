gincolt_ctrl
============

gincolt_ctrl is the control logic of the PLL, clocked by clk_ref. The delta-sigma modulator and the DTC coder are built (rtl/). The sequencer, band search, VCO-gain measurement, lock detection, register block and LMS loops are not built yet, and the rules below are the ones they must follow. Each is listed on signoff/pending until its part exists.

Fractional path
---------------

At reference edge k the logic sets the swallow count for the divider cycle that starts at the next divider edge, and the DTC code for that same divider edge. The code for a divider edge comes from the accumulator as it stood after the addition that chose the modulus of the cycle ending at that edge. The code is acc x G / 2^22, saturated at 1023, with the 16-bit gain word G = 64·Tvco/LSB.

Band search and lock detection
------------------------------

freq_counter counts prescaler output pulses over 128 reference cycles. While band search holds S at 0 the prescaler divides by 2, so the target is 64N counts. Once the loop is closed, every divider cycle holds exactly P = 9 prescaler pulses whatever the modulus, so the closed-loop target is 128 x 9 = 1152 at every N.

The search keeps every count and chooses the band whose count at vmid is nearest the target. Three binary steps over eight bands leave one end band unmeasured, so a fourth count of that band is taken whenever the search ends beside it.

Lock is declared when the count is within one of 1152 and the fb to ref offset has stayed inside a phase window (below 1 ns) for 128 cycles. Loss of lock is a count off by two or more or an offset outside the window, and it restarts band search. Runs of equal sign-flop decisions are not used for either, because a residue the LMS cannot cancel gives runs of 50 to 70 equal decisions on a locked loop near N = 19.

LMS loops
---------

The offset loop servoes the sign flop's trim until its output has zero mean, and only then does the gain loop correlate sign(early) with sign(acc - 32768). The gain loop holds while min(F, 65536 - F) < 1311, a residue period longer than 0.5 us, because for slower residues the loop follows the ramp and the correlation changes sign. Such a channel is trained at a nearby fraction in the same band with a short residue period (F = 63488 near N = 19), and G is then scaled by the ratio of the two values of N. The gain word saturates at its ends, and the status register then reports that calibration failed while the PLL stays locked.
