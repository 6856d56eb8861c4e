# Pump switch timing and static phase error

The first phase detector drove the steering switches from small output inverters, and its static phase error read 40 to 90 ps at typical for small changes of the output stages. A pump driven by aligned pulses from bench sources balanced to within 5 ps, so the error came from the detector's edges and not from the pump currents.

A steering pair moves its current only while one of its switches conducts. Where a switch turns off before its partner turns on, the current charges the source's drain node and is passed on when the next switch opens, so no charge is lost. Where both conduct at once, the current divides between vctrl and the dummy node. Shifting any one of up, upb, dn or dnb by 10 ps therefore changes the net charge by about 3 fC a cycle, which is 8 ps of static phase error at 400 uA. The up side's output switch is driven by upb (through the pass gate) and the down side's by dn (through two inverters), so any difference in the rise and fall delays of the two paths shows up in the static phase error.

The detector was changed as follows:
- an inverter pair on ref and fb, so that both flops see the same sharp edge whatever the slope at the input;
- one buffer stage between each flop and its output paths, so that the output load does not slow the flop's node;
- nfet steering switches as wide as the pfet ones (16 um), so that the four outputs carry about the same gate load;
- output inverters skewed so that the charge balances at typical (upb with a strong nfet, dn with a weak pfet);
- every device of the signal path at twice its first width, which brought the mismatch spread of the static phase error at typical from 13.6 ps to below 10 ps.

The static phase error is taken as the fb edge time minus the ref edge time at the detector's inputs, at zero net charge a cycle, with vctrl starting at 0.85 V. Sixteen mismatch samples a corner give:

| Corner | Nominal (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) |
|---|---|---|---|---|
| tt_1v80_27c | 3.9 | 6.9 | -15.1 | 26.4 |
| ss_1v71_85c | 0.2 | 7.7 | -21.3 | 24.9 |
| ff_1v89_m40c | 5.4 | 6.1 | -10.9 | 25.9 |

The skew of the output inverters is the centring knob of the static phase error. A change of their widths must be followed by a run at all three corners, since it also moves the reset pulse.

Later figures, taken at vctrl 0.45, 0.85 and 1.25 V with the window sampler and the two-stage replica amplifier, are given in the note on the static phase error at the ends of the control window.
