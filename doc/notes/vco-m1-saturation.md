# M1 leaves saturation at the fast corner

M1 has its drain on the centre tap at vdd, so it enters triode whenever its gate rises more than a threshold above vdd, whatever C1/C2 is. The bench prints the peak of tank_p above vdd beside the idle threshold of M1.

| Corner | Peak gate-drain | Idle threshold of M1 |
|---|---|---|
| tt_1v80_27c | 1.02 V | 0.84 V |
| ss_1v71_85c | 0.78 V | 0.83 V |
| ff_1v89_m40c | 1.20 V | 0.85 V |

The threshold at the crest is higher than the idle one, since the source then rises to about 1.4 V, so the margin at typical is small and the fast corner is past it. With Q at 14.9 the current-limited amplitude at ff reaches 1.1 V in band 4 and more in the upper bands. The slow corner needs the full 4 mA a side to start with a gain of 2, so a fixed bias current cannot keep M1 saturated at ff as well. This stays a miss until the bias block's current at ff is known or an amplitude control is added.

The same swing puts the gates of M3 and M4 near 3 V while their sources sit at 0.7 V, which is beyond the rating of a 1.8 V device. No row checks it.
