# Delay that followed the swallow count

In the first cut mc was high in state 1 for S of 1 or 2 and in state 3 for S = 2. The prescaler samples mc for state 1 at the same ck edge that makes the pout edge raising div_out. With a swallow, the second prescaler flop switches on that edge and changes the load on ck and on the first flop. The delay from in_p to div_out then followed S, by 1.9 ps between S = 0 and S = 2 at tt_1v80_27c and 1.82 GHz. That error follows the modulus sequence, which the DTC does not cancel.

The swallows moved to states 3 and 4, whose mc is sampled two and three pout periods after the divider edge. The prescaler now does the same thing in the periods around every divider edge, and the spread fell to 0.3 ps at tt_1v80_27c. The testbench prints the spread as delay_spread_ps and holds it to 1 ps.
