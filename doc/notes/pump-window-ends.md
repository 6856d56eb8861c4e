# Static phase error at the ends of the control window

The pump bench measures the static phase error with vctrl starting at 0.85 V. Runs of the same bench started near the ends of the window, with no mismatch, give errors at or beyond the 40 ps limit.

| Corner | vctrl 0.45 V (ps) | vctrl 0.85 V (ps) | vctrl 1.25 V (ps) |
|---|---|---|---|
| tt_1v80_27c | -50.4 | 3.9 | 41.0 |
| ss_1v71_85c | -59.9 | 0.2 | 42.3 |
| ff_1v89_m40c | -40.9 | 5.4 | 39.9 |

The cause is the replica amplifier, which holds the dummy node about 0.1 V above vctrl at the low end of the window and about 0.1 V below it at the high end. Each time the steering switches move a current between the dummy node and vctrl, the drain node of that source moves by the same 0.1 V, and its capacitance of a few hundred femtofarads gives up or takes about 20 fC. At the low end this adds to the up charge and takes from the down charge, so the loop settles with fb early. At the high end the signs reverse. The up and down currents themselves differ by 2.3% at 0.40 V and 4.2% at 1.30 V, which accounts for less than 10 ps.

Each follower of the amplifier (an nfet and a pfet five-transistor stage with their outputs joined) works over only part of the window at 1.71 V, and its short-channel loads give it little gain there. The fix is an amplifier that keeps its gain over the whole window, for example a complementary input stage folded into one cascoded output with more tail current. The bench should then also run at 0.45 and 1.25 V. Neither has been done yet.
