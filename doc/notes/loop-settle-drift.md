# Loop: settle figure blind to a slow drift

## Failure

settle_error (gincolt/measure.py), which gives settle_error_ps to the lock and loop benches, was the largest distance of the last 30 edge offsets from their own mean. A tail that still drifts sits symmetrically about its own mean, so a ramp of 2 ps each 100 ns read 2.9 ps and passed the specification's 5 ps, although the offset would leave any 5 ps band within the next few hundred nanoseconds. The loop's zero at 0.24 MHz leaves exactly such a tail. A linear model of the nominal loop started 100 ps from lock still moves 0.9 ps each 100 ns after 1.5 us.

## Fix

The settled value is still the mean of the last 30 offsets, and the figure is still the largest distance from it in ps. The tail's least-squares line is now carried on to the end of the next 30 cycles, and the distance that the line reaches there from the mean counts as well. Ripple about a settled value has no slope and reads as before, while the ramp above reads 8.9 ps and fails.

| Tail of 30 offsets | Old figure | New figure |
|---|---|---|
| 2 ps each 100 ns ramp | 2.9 ps | 8.9 ps |
| 1.5 ps ripple of period 3 and 0.5 ps of period 7 about -40 ps | 1.8 ps | 1.8 ps |

With the new figure a phase step settles more slowly than the old figure suggested. In the linear model of the nominal loop (400 uA, 57.7 MHz/V, N = 18.37) a 50 ps start reads 2.4 ps after 1.5 us and 4.6 ps after 1.0 us, and a 100 ps start reads 4.8 ps after 1.5 us and 0.5 ps after 2.5 us. The run lengths of the lock and loop benches are set from these figures and from their own runs.
