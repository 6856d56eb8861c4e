# DTC and sign flop benches: ngspice stalls

## Failures

Three runs stopped with "Timestep too small" and a time step of zero, always at a breakpoint of a PWL source:
- The code sweep of the DTC stopped at 8.33 us, where seven code bits changed at the same instant.
- The same sweep cut the last edge at the slow corner, because the deck ended 2.4 ns after the last rising edge of in and the delay at code 1023 is about 2.9 ns there. This one gave no stall but a missing edge.
- The fine threshold sweep of the sign flop stopped where a fb edge lay a few picoseconds from a ref edge. It ran in a plain ngspice session and stalled only under ngbehavior=hsa, which the signoff runs set.

## Fixes

The code bits change 10 ps apart (bit k at 1.5 ns plus k times 10 ps), which the logic's own skew would give anyway, and the DTC deck runs half a cycle past the last edge. The sign flop bench moves every fb edge by 12.3 fs, and repeats a run with 37.1 fs and 61.7 fs if ngspice still stalls. Offsets are measured at the pins, so the shift never enters a figure.

## Run time

The DTC sweep takes 1025 cycles of 10 ns with 74 transistors of the DTC and 40 of the sign flop on its output. A 20 ps maximum step gave 0.23 s a cycle, too slow for the 3 minute aim. A 200 ps maximum step with reltol 1e-4 and trtol 1 follows a 2 ps reference to within 0.14 ps in every delay and 0.03 ps in every step, and takes 0.16 s a cycle on an idle machine. A whole corner takes 3 to 9 minutes, depending on the load of the machine.
