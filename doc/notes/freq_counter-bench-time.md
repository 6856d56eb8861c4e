# Run time of the frequency counter bench

The bench must run within 3 minutes of one core at each corner. Its first version counted from a clear through 2066 pulses of the highest pout, so that the count carried into count11. That took 171 s at tt_1v80_27c and 148 s at ss_1v71_85c, but 6 minutes at ff_1v89_m40c.

At ff_1v89_m40c the divider input's edges are fast enough that ten steps a tank cycle lead to rejected steps and about 17 Newton iterations a step. At 25 steps a cycle there are no rejections and about 5.5 iterations a step, which is the faster of the two, but the run is still about 145 ms of one core for every nanosecond. About 80% of that is the counter's 240 transistors, which cost their evaluation at every iteration even while idle (bypass saves about a third).

Each run now starts from a count set by .ic a few pulses short of a carry into a high bit (1016 in the low run, 2026 in the high run), with the flops of the gate set to their idle state too. The first gate carries into count10 or count11, a clear follows, and the later gates count up from 0, to 552 in the high run. The bench checks that every bit is seen to rise and to fall across the bursts and fails when one is not. The whole bench now takes 64 s of one core at tt_1v80_27c, 56 s at ss_1v71_85c and 144 s at ff_1v89_m40c.
