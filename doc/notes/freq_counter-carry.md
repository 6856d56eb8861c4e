# Carry through the frequency counter

The count must settle within 5 ns of the gate's fall, and the slowest case is a last pulse that carries through every bit. The first bits had the swallow counters' flop sizes, 0.5 um in the evaluation path and 1 um in the output pmos. With the high run's first gate ending on the carry from 2047 to 2048, count11 settled 5.10 ns after the gate fell at ss_1v71_85c (4.11 ns at typical), and the read at 5 ns found a line between levels, so the bench counted two errors.

Each bit took about 420 ps. The clock of a bit is the q of the bit below, and every q rose slowly. After b fell, the first stage pulled a low as soon as q began to rise, as it does in every TSPC toggle flop, so the evaluation path turned off. The weak pmos keeper of b, with its gate on the still low q, then pulled b back to about 0.5 V against the limited pull-down, and q finished its rise through a half-on pmos.

| Attempt | Change, from the design in doc/notes/freq_counter-keepers.md | Carry at ss_1v71_85c |
|---|---|---|
| 1 | limiter 0.42/4 um in place of 0.42/8 um | 4.49 ns, counts right |
| 2 | limiter 0.42/2 um | 4.22 ns, counts right |
| 3 | limiter 0.42/1 um | a keeper stopped a bit |
| 4 | b pull-up 0.42/2 um | a bit miscounted, the larger gate slowed q |
| 5 | b pull-up through a 0.42/8 um pmos limiter | b sagged while q fell, a bit miscounted |
| 6 | evaluation nmos 1 um, output pmos 1.5 um, limiter 0.42/8 um | a bit miscounted |
| 7 | evaluation nmos 1 um, output pmos 1.5 um, limiter 0.42/4 um | 2.91 ns, counts right |

Attempt 7 is kept. The wider evaluation path pulls b down before a falls, the stronger output pmos lifts q past the keeper quickly, and the stronger limiter holds b down once q is high. Each bit now takes about 210 ps at ss_1v71_85c. The keepers still held a count of 44 for 20 us at every corner with pin stopped. Attempts 3 and 6 show that the limiter has a margin of about a factor of 2 either way.
