# Model: bandwidth and phase margin over the output range

## Design

The bandwidth and phase margin rows cover every channel from N = 18.2 to 19.0, not a few named ones. Band search takes the band whose count at vmid lies nearest the channel's, so the switch between two bands lies halfway between their frequencies at vmid. The model (model/figures.py) gives each band the frequencies between its switches, inside the output range and inside what the band reaches over the control window, and widens them by two counts (3.1 MHz) past each band switch, so that both bands are judged near every switch.

The pump trim is chosen once a band, from the band's counts at vlo and vhi. The model bench runs a cold start of gincolt_ctrl around the plant at the middle channel of each band's own range, with the plant's noise on, and reads the band and trim that the logic chose. Where the band's count difference lies within one count of a break of the trim rule (19, 23 or 30), the trim on the other side of the break is judged as well, because a count either way picks it. A cold start that chose another band than expected has that band judged over the same range.

Each band is then swept in 10 mV steps of lock voltage, both ends included. At each point the linear loop takes N from the band's tuning curve, the local VCO gain, the pump's charge gain at that voltage and trim, the VCO's load and lag, and the delay from the tank to the fb edge. The bench prints the lowest and the highest bandwidth and the lowest phase margin of each band, and each value is judged by its row.

## Attempt 1: bandwidth above 1.3 MHz

With the pump's measured charge gain and the VCO's load and lag from a step with the tank running, the model bench misses the specification's 1.3 MHz at typical and fast and meets it at slow (schematic, commit ba40bd8, `GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner C`, attempt 1 of the swept rows). The highest bandwidth of each corner lies near a band switch, with the pump trim that the logic chose for that band.

| Corner | Band, trims | N | Bandwidth | Lowest phase margin | Run folder |
|---|---|---|---|---|---|
| tt_1v80_27c | 3, trim 0 | 18.2000 to 18.3016 | 1.333 to 1.353 MHz | 58.4 deg | /work/runs/modelloop/model_tt_2 |
| tt_1v80_27c | 4, trims 1 and 0 | 18.2391 to 18.6910 | 0.760 to 1.437 MHz | 57.9 deg | |
| tt_1v80_27c | 5, trim 0 | 18.6285 to 19.0000 | 0.794 to 1.226 MHz | 59.0 deg | |
| ss_1v71_85c | 5, trim 1 | 18.2000 to 18.2756 | 1.142 to 1.240 MHz | 56.7 deg | /work/runs/modelloop/model_ss_2 |
| ss_1v71_85c | 6, trims 1 and 0 | 18.2131 to 18.6833 | 0.753 to 1.268 MHz | 56.4 deg | |
| ss_1v71_85c | 7, trim 0 | 18.6208 to 19.0000 | 0.778 to 1.085 MHz | 58.1 deg | |
| ff_1v89_m40c | 1, trim 0 | 18.2000 to 18.4891 | 0.956 to 1.570 MHz | 57.8 deg | /work/runs/modelloop/model_ff_2 |
| ff_1v89_m40c | 2, trim 0 | 18.4266 to 18.8167 | 0.981 to 1.594 MHz | 57.7 deg | |
| ff_1v89_m40c | 3, trim 0 | 18.7542 to 19.0000 | 1.010 to 1.252 MHz | 58.2 deg | |

The lowest bandwidths (0.75 to 0.76 MHz) belong to the second trim near a break, which the logic did not choose in its cold starts. The phase margin holds at every point (56.4 deg or more).

## Cause

The loop gain is higher than the plan's because the pump's pulses deliver more charge per ps than its DC current. The pump trim rule targets 400 uA times 64 MHz/V in DC current. The table takes the worst points and removes the changes one at a time (model/loop.py's loop_for on the parameter sets in tests/cases of commit ba40bd8): first the charge gain, then the VCO's load and lag from the step in favour of the ac run's values of commit 4dd8700, then the delay.

| Corner, N, band, trim | As measured | DC current | and the ac run's load and lag | and no delay |
|---|---|---|---|---|
| tt_1v80_27c, 18.6465, 4, 1 | 1.437 MHz, 57.9 deg | 1.275 MHz, 58.8 deg | 1.258 MHz, 56.2 deg | 1.258 MHz, 57.0 deg |
| tt_1v80_27c, 18.2742, 3, 0 | 1.353 MHz, 58.4 deg | 1.195 MHz, 59.1 deg | 1.181 MHz, 56.7 deg | 1.181 MHz, 57.4 deg |
| ss_1v71_85c, 18.5653, 6, 1 | 1.268 MHz, 56.4 deg | 1.103 MHz, 57.9 deg | 1.087 MHz, 56.2 deg | 1.087 MHz, 57.1 deg |
| ff_1v89_m40c, 18.7940, 2, 0 | 1.594 MHz, 57.7 deg | 1.418 MHz, 58.3 deg | 1.400 MHz, 57.0 deg | 1.400 MHz, 57.9 deg |
| ff_1v89_m40c, 18.4672, 1, 0 | 1.570 MHz, 57.8 deg | 1.397 MHz, 58.3 deg | 1.379 MHz, 57.1 deg | 1.379 MHz, 57.9 deg |

The charge gain (452 against 393 uA at typical, 377 against 320 uA at ss and 455 against 396 uA at ff) raises the bandwidth by 13% to 15%, and the load and lag from the step by 1% to 2%. The delay of 1.75 to 2.45 ns costs about 1 deg and no bandwidth. At ff_1v89_m40c the bandwidth is past 1.3 MHz even on the DC current, because every band there runs at trim 0, the lowest, and the local VCO gain near the top of bands 1 and 2 (111 and 115 MHz/V at 1.08 V) lies a third above the mean gain between vlo and vhi that the trim rule reads (83 and 87 MHz/V, counts of 33 and 35, past the last break of that rule at 27).

## Fix

The fix lies in the pump's current or in the trim rule, not in the model. The loop bench's ten cycles on transistors agree with the model's step response within 5% with this charge gain (doc/notes/loop-model-agreement.md), so the higher gain is the transistors' own. The rule in gincolt_pump_trim compares the measured VCO gain with a target set for the DC current, so its breaks should move by the ratio of charge gain to DC current (1.07 to 1.18 over the window and the corners), or the pump's unit current should fall by that ratio. At ff_1v89_m40c that is not enough, because the bands already run at the lowest trim and the gain near the top of the window is a third above the mean that the rule reads, so the pump needs a lower trim there or the rule must read the gain nearer the lock voltage. Either changes blocks outside the model, and the row stays on signoff/pending until one of them is made and the model bench is run again.

## Attempt 2: lower ladder and a rule on charge gain

The pump's fixed leg was cut from 8 to 6 units (spice/charge_pump.sp), so code i now gives 240 + 80i uA DC and 400 uA moved from code 01 to code 10, with the same ten units. The lower ladder gives the fast corner a level of 0.6 of nominal below the old lowest one. The rule in gincolt_pump_trim still reads the count difference between vlo and vhi, but its target is the charge gain. The code whose charge gain times the measured gain lies nearest 400 uA times 64 MHz/V by ratio is taken, with the charge gain set at 1.17 times the DC current, so the 400 uA code sits at 21 counts in place of 24.576. Codes change at 21 over the square root of the product of two adjacent levels, which gives the breaks in the table below. A count that does not read positive leaves the nominal code 10, which is also the reset value of cp_trim and of OVERRIDE_TRIM[3:2].

| Count difference | Trim (cp_trim1, cp_trim0) | DC current | Level |
|---|---|---|---|
| 0 or less | 2 (10) | 400 uA | 1.0 |
| 1 to 19 | 3 (11) | 480 uA | 1.2 |
| 20 to 23 | 2 (10) | 400 uA | 1.0 |
| 24 to 30 | 1 (01) | 320 uA | 0.8 |
| 31 or more | 0 (00) | 240 uA | 0.6 |

The counts of the bands that band search gives lie between 25.1 and 37.0, so only the break at 30 decides a trim in these sets. The breaks at 19 and 23 follow from the same rule and are not moved. The model bench on the new ladder (schematic, commit c5bd9b4, `GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner C --samples 0`) gives the figures below, and its parameter sets are the ones in tests/cases.

| Corner | Band, trim | Count difference | N | Bandwidth | Lowest phase margin | Run folder |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 3, trim 0 | 32.0 | 18.2000 to 18.3016 | 1.040 to 1.056 MHz | 59.6 deg | /work/runs/pumptrim/model_tt_2 |
| tt_1v80_27c | 4, trim 1 | 27.5 | 18.2391 to 18.6910 | 0.759 to 1.187 MHz | 59.0 deg | |
| tt_1v80_27c | 5, trim 1 | 29.2 | 18.6285 to 19.0000 | 0.793 to 1.218 MHz | 59.1 deg | |
| ss_1v71_85c | 5, trim 1 | 25.1 | 18.2000 to 18.2756 | 0.936 to 1.017 MHz | 58.6 deg | /work/runs/pumptrim/model_ss_2 |
| ss_1v71_85c | 6, trim 1 | 26.7 | 18.2131 to 18.6833 | 0.724 to 1.040 MHz | 58.5 deg | |
| ss_1v71_85c | 7, trim 1 | 28.5 | 18.6208 to 19.0000 | 0.748 to 1.062 MHz | 58.3 deg | |
| ff_1v89_m40c | 1, trim 0 | 33.4 | 18.2000 to 18.4891 | 0.764 to 1.241 MHz | 56.2 deg | /work/runs/pumptrim/model_ff_2 |
| ff_1v89_m40c | 2, trim 0 | 35.1 | 18.4266 to 18.8167 | 0.791 to 1.260 MHz | 56.6 deg | |
| ff_1v89_m40c | 3, trim 0 | 37.0 | 18.7542 to 19.0000 | 0.814 to 0.991 MHz | 56.8 deg | |

The extremes of each corner are given below.

| Corner | Lowest bandwidth | Highest bandwidth | Lowest phase margin |
|---|---|---|---|
| tt_1v80_27c | 0.759 MHz, band 4, trim 1, N = 18.3402 | 1.218 MHz, band 5, trim 1, N = 19.0000 | 59.0 deg, band 4, trim 1, N = 18.3402 |
| ss_1v71_85c | 0.724 MHz, band 6, trim 1, N = 18.2131 | 1.062 MHz, band 7, trim 1, N = 19.0000 | 58.3 deg, band 7, trim 1, N = 18.9915 |
| ff_1v89_m40c | 0.764 MHz, band 1, trim 0, N = 18.2560 | 1.260 MHz, band 2, trim 0, N = 18.7940 | 56.2 deg, band 1, trim 0, N = 18.2560 |

The bandwidth row is met at every corner, with 0.024 MHz to spare at the low end (ss_1v71_85c) and 0.040 MHz at the high end (ff_1v89_m40c), and the phase margin row holds with 56.2 deg or more. No band's count lies within one count of a break, so each band was judged at the trim that the logic chose. The nearest is band 5 at tt_1v80_27c, 1.3 counts below the break at 30.5. At the fast corner every band still runs at the lowest code, now 0.6 of nominal, and its highest bandwidth falls from 1.599 MHz (commit ece4558) to 1.260 MHz. The charge gain of code 10 at 0.85 V is 446.1 uA against 389.2 uA DC at typical, a ratio of 1.15.

The lower loop gain raises the jitter estimate at N = 18.37 from 0.41, 0.64 and 0.52 ps to 0.47, 0.73 and 0.63 ps at tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c (model/noise.py on the parameter sets of commits ece4558 and c5bd9b4, band and trim as the logic chose them), against 1.5 ps and the stretch row's 1.2 ps. The fractional spur (-51.6 dBc at worst) and the lock time (26.82 us at worst) stay within their rows.


The clean-clone CI run at commit 5f6d65f, whose charge runs step by the truncation error at reltol 1e-4 (doc/notes/model-bench-measurements.md), gives 0.722 MHz at ss_1v71_85c and 1.246 MHz at ff_1v89_m40c as the extremes, and a lowest phase margin of 56.1 deg at ff_1v89_m40c.
