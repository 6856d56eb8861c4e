# VCO bench run time

The vco bench runs the tuning deck (every band at ten control voltages), the small-signal deck, the trim decks, the deck of tail codes at band 4 and 0.80 V, and the detector deck at each corner. The tuning deck took more than half of the bench's time and the trim decks about a third. Each deck now runs on the KLU solver, which gave the same frequencies within 0.1 Hz and amplitudes within 0.1 nV as the default solver on ten tuning points at typical, in about a sixth less time. That comparison and the others quoted below for the tuning and trim decks are scratch runs on the schematic at tt_1v80_27c, outside the bench.

## Tuning deck

Every run still starts from the ±0.1 V kick, settles for 10 ns and keeps the fixed step of 10.75 ps, and the window is now 4 ns instead of 6 ns. The settle cannot be shortened without moving the tuning figures. The tank starts at a differential swing of about 0.35 V and grows to about 1.38 V, and the frequency follows the swing. Over 8 to 14 ns it was still up to 58 kHz from its value over 10 to 16 ns, and over 6 to 12 ns up to 359 kHz. A kick that starts the tank near its running swing leaves the MIM-coupled varactor gates away from their bias, so it moves the frequency itself. A kick of ±0.3 V moved the frequency over 10 to 16 ns by −2.0 to +1.1 MHz, and a differential current pulse of 40 mA for 90 ps by −0.14 to +0.23 MHz. Shifts of that size, differing from point to point, would move the gain rows, whose 0.1 V steps are only 4.5 to 8 MHz. Every band and every control voltage is kept, because the gain rows are slopes between adjacent points 0.1 V apart, the overlap and output rows read the ends of each band, and the tuning plot reads all of them. The tuning deck saves only the four vectors that it reads.

The amplitude law is checked at the highest of 100, 80 and 60 uA of reference that keeps the tail saturated. The 80 and 60 uA points are now run, each in its own tuning and small-signal deck, only when the point above leaves the tail unsaturated. At every corner the 100 uA point is used.

## Trim decks

The logic's start-up rule leaves the highest tail code at which amp_high is clear, or 0. The bench used to run every point at amp = 3 and step down one code a deck, so a point whose rule ends at amp = 0 took four runs. It now guesses each point's code from the swing that the tuning deck gives at amp = 3, scaled by the swing of each code at band 4 and 0.80 V and compared with the lowest upper threshold of the detector deck, and searches from the guess. The search ends with a run at the rule's code and at the code above it (only the first at amp = 3), which is all that the rule and the lock step need. At tt, ss and ff the trim decks took 32, 25 and 32 runs against 43, 25 and 58 before, and no guess cost an extra run. amp_high cannot fall as the tail grows, and the search stops the bench if it ever does. The runs at the codes that are kept are the same runs as before, and the stress rows and the M1 margin came out unchanged to every printed digit.

The settle of 17 ns from the ±0.02 V kick is kept. In 36 runs at typical (the rule's code and the code above at every point, and band 4 at 0.80 V at each code) amp_high read over 14 to 17 ns differed from 17 to 20 ns in one run (band 3 at 0.40 V, amp 2, a swing of 0.530 V against an upper threshold of about 0.55 V), over 12 to 15 ns in two and over 10 to 13 ns in seven. The largest depleted |Vgb| of a run still moved by up to 18 mV between the windows from 14 and from 17 ns. Kicks of ±0.005 and ±0.01 V settled later, since the tank then grows from a smaller swing.

## Detector deck

The ramp keeps its rate of 4 mV/ns from 0.15 V and stops at 0.66 V instead of 0.75 V, 80 mV above the highest upper threshold that amp_detect_high allows. A threshold above the end of the ramp is not found and stops the bench.

## Results

Schematic, `signoff sim signoff/gincolt.toml vco` at each corner, no mismatch. Before is the CI run of commit 80d510b (its command.log at each corner), and after is the run of commit 1316971 on this branch. The runs of 80d510b repeated on this machine gave the same figures.

| Figure | tt_1v80_27c before | tt_1v80_27c after | ss_1v71_85c before | ss_1v71_85c after | ff_1v89_m40c before | ff_1v89_m40c after |
|---|---|---|---|---|---|---|
| amp_threshold_high_v | 0.547568 to 0.549819 | 0.547568 to 0.549819 | 0.545284 to 0.54577 | 0.545284 to 0.54577 | 0.54982 to 0.55187 | 0.54982 to 0.55187 |
| amp_threshold_low_v | 0.270554 to 0.271122 | 0.270554 to 0.271122 | 0.3105 to 0.31264 | 0.3105 to 0.31264 | 0.238645 to 0.239994 | 0.238645 to 0.239994 |
| amp_threshold_ratio | 2.02388 to 2.02982 | 2.02388 to 2.02982 | 1.74568 to 1.75615 | 1.74568 to 1.75615 | 2.29098 to 2.31251 | 2.29098 to 2.31251 |
| vgs_max_v | 1.84164 | 1.84164 | 1.7647 | 1.7647 | 1.93606 | 1.93606 |
| vgd_max_v | 1.84164 | 1.84164 | 1.7647 | 1.7647 | 1.93606 | 1.93606 |
| vds_max_v | 1.80989 | 1.80989 | 1.72234 | 1.72234 | 1.89968 | 1.89968 |
| vgb_depleted_max_v | 2.28112 | 2.28112 | 2.13495 | 2.13495 | 2.42306 | 2.42306 |
| m1_saturation_margin_v | 0.352254 | 0.352254 | 0.342 | 0.342 | 0.348164 | 0.348164 |
| trim_cycling_points | 0 | 0 | 0 | 0 | 0 | 0 |
| amplitude_trimmed_min_v | 0.314362 | 0.314362 | 0.369831 | 0.369831 | 0.37281 | 0.373036 |
| amplitude_trimmed_max_v | 0.521086 | 0.521086 | 0.520816 | 0.520816 | 0.522491 | 0.522491 |
| amp_threshold_high_spread_mv | 2.25032 | 2.25032 | 0.485767 | 0.485767 | 2.04995 | 2.04995 |
| amp_threshold_low_spread_mv | 0.568038 | 0.568038 | 2.14041 | 2.14041 | 1.3488 | 1.3488 |
| amplitude_code0_v | 0.224783 | 0.224783 | 0.107463 | 0.107463 | 0.386803 | 0.386803 |
| amplitude_code1_v | 0.345849 | 0.345849 | 0.206073 | 0.206073 | 0.563785 | 0.563785 |
| amplitude_code2_v | 0.579011 | 0.579011 | 0.381514 | 0.381514 | 0.9033 | 0.9033 |
| amplitude_code3_v | 0.827395 | 0.827395 | 0.561849 | 0.561849 | 1.11138 | 1.11138 |
| f_low_ghz | 1.69254 | 1.69254 | 1.61745 | 1.61745 | 1.77747 | 1.77748 |
| f_high_ghz | 2.00107 | 2.00108 | 1.9211 | 1.9211 | 2.0708 | 2.07086 |
| overlap_pct | 32.6894 | 32.6867 | 31.6823 | 31.6713 | 34.9572 | 34.9754 |
| amplitude_law_error_pct | 7.91981 | 7.9207 | 12.3469 | 12.3478 | 16.9349 | 16.9822 |
| startup_factor_error_pct | 14.386 | 14.3859 | 10.9495 | 10.95 | 14.8 | 14.8004 |
| startup_gain | 3.80742 | 3.80742 | 2.50583 | 2.50583 | 6.84547 | 6.84554 |
| startup_gain_ac | 2.7202 | 2.7202 | 1.85717 | 1.85717 | 4.14824 | 4.14829 |
| kvco_min_mhz_per_v | 46.7256 | 46.785 | 46.9213 | 47.0502 | 46.1682 | 46.1758 |
| kvco_max_mhz_per_v | 79.4497 | 79.5226 | 79.1965 | 79.1426 | 73.3531 | 73.4034 |
| power_mw | 13.7617 | 13.7617 | 15.3781 | 15.3781 | 13.0422 | 13.0422 |

The stated tolerance is 0.1 MHz on f_low_ghz and f_high_ghz, 0.05 on overlap_pct, 0.15 MHz/V on the gain rows and 0.1 on amplitude_law_error_pct, from the shorter tuning window, and 0.1% on every other figure. The largest moves were 60 kHz on f_high_ghz at ff, 0.018 on overlap_pct at ff, 0.13 MHz/V on kvco_min_mhz_per_v at ss and 0.05 on amplitude_law_error_pct at ff. A few other figures at ff moved in the fifth digit (the trimmed swing by 0.2 mV, startup_gain by 0.001%), which is within the tolerance to which ngspice solves each run's operating point, now on another solver.

## Run time

User and system CPU time of `signoff sim` for one corner, with the run of 80d510b and the run of 1316971 started together on the same machine, so that both saw the same load from other work.

| Corner | 80d510b (s) | 1316971 (s) | ratio |
|---|---|---|---|
| tt_1v80_27c | 364 | 263 | 72% |
| ss_1v71_85c | 285 | 221 | 77% |
| ff_1v89_m40c | 389 | 252 | 65% |

A second pair at typical gave 248 s against 325 s (76%) with the same figures, so the ratio is good to a few percent. The bench takes 65 to 77% of its former time. The tuning deck is now about three fifths of the bench, and both its 10 ns settle and its 80 points are fixed by the figures, as described above. A 3 ns window would save about 4% more of the bench, but in earlier runs of this branch it moved kvco_min_mhz_per_v by +0.28 MHz/V at typical and at ss, so it was not kept.
