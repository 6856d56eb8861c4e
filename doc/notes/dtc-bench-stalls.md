# DTC and sign flop benches: ngspice stalls

## Failures

Three runs stopped with "Timestep too small" and a time step of zero, always at a breakpoint of a PWL source:
- The code sweep of the DTC stopped at 8.33 us, where seven code bits changed at the same instant.
- The same sweep cut the last edge at the slow corner, because the deck ended 2.4 ns after the last rising edge of in and the delay at code 1023 is about 2.9 ns there. This one gave no stall but a missing edge.
- The fine threshold sweep of the sign flop stopped where a fb edge lay a few picoseconds from a ref edge. It ran in a plain ngspice session and stalled only under ngbehavior=hsa, which the signoff runs set.

## Fixes

The code bits change 10 ps apart (bit k at 1.5 ns plus k times 10 ps), which the logic's own skew would give anyway, and the DTC deck runs half a cycle past the last edge. The sign flop bench moves every fb edge by 12.3 fs, and repeats a run with 37.1 fs and 61.7 fs if ngspice still stalls. Offsets are measured at the pins, so the shift never enters a figure.

## Run time

The sweep is 1025 cycles of 10 ns, codes 0 to 1023 after a first cycle at code 0. In lock out comes 1 to 2 ns before the next code, so in rises 5 ns after the code has settled and the slowest out edge (3.8 ns at ss) comes 1 ns before the next code. in falls just after the last code bit has moved, so that both events share the simulator's short steps.

Most of the run time went into the sign flop on out, which doubled the cost of every time step, and into the short steps that a tight tolerance takes at each edge. The bench now loads out with an inverter of the size of the flop's fb input (2 um and 4 um) and 10 fF for the pfd. Against the whole flop every delay moves by the same 0.5 ps (±0.04 ps over 20 codes at ff), so no figure changes. A maximum step of 100 ps with reltol 1e-4, trtol 1 and device bypass keeps every delay within 0.13 ps of a run at 5 ps and reltol 1e-5. A 200 ps step was faster but read the slow ramps early (see doc/notes/dtc-bow.md), and reltol 2e-4 saved 13% but moved the fundamental by 0.04 ps at ff.

A corner takes 3.2 to 3.5 minutes of one core (3.2 at ss, 3.4 at typical, 3.5 at ff) on this machine under a load average of about 8, against about 10 minutes before. That is above the 3 minute aim. The remaining time is spent in about 400 time steps a cycle, 110 at the code change and the fall of in, 60 at the rise of in, 130 at the end of the ramp, the output latch and the reset, and 80 between them.
