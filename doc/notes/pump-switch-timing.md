# Pump switch timing and static phase error

The first phase detector took its complementary outputs straight from the flops' dynamic nodes, with small output inverters. The static phase error then moved by tens of picoseconds for every few picoseconds of skew between a true output and its complement. A pump driven by aligned pulses from bench sources balanced to within 5 ps, so the error came from the detector's edges and not from the pump currents.

The cause is that each steering switch conducts only over part of its gate swing. A pfet switch with its source at about 1.2 V turns on when upb falls below about 0.45 V, and an nfet switch with its source at about 0.65 V turns on when dn rises above about 1.25 V. Both windows are therefore shorter than the pulse measured at half the supply, by an amount that depends on the edge rate and on the rise and fall asymmetry of the driving path. The up side's output switch is driven through the pass-gate path (upb) and the down side's through the inverter path (dn), so the two windows shrank by different amounts.

The fix has four parts:
- an input inverter pair on ref and fb, so that the flops see the same edge whatever the slope at the input (ref arrives with the reference buffer's edges, fb with the delay line's);
- one buffer stage between each flop and its output paths, so that the flop's node is not slowed by the output load;
- nfet steering switches as wide as the pfet ones (16 um), so that the four outputs carry about the same gate load;
- output inverters skewed so that the effective windows match (upb with a strong nfet, dn with a weak pfet).

With these the static phase error at typical moved from about 60 ps to under 10 ps. It still depends on the skew between true and complement outputs, so device mismatch in the output paths is one of its main random contributors.
