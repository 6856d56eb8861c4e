# Pump bench runs and their time

## Runs

signoff runs the pump bench once at each corner for the rows that have no control-voltage point, with SIGNOFF_VCTRL unset and no mismatch. The static_phase_error row runs it again for each vctrl of 0.45, 0.85 and 1.25 V and each of 16 mismatch samples, with SIGNOFF_VCTRL set and a sample seed. Only the runs with SIGNOFF_VCTRL are judged against that row, and only the run without it against the others, so the bench does different work in the two cases.

| SIGNOFF_VCTRL | Runs a corner | Work | Figures |
|---|---|---|---|
| unset | 1 | pump currents, static error at 0.85 V, a run at the lock point, window search, VCO gain | up_ua, dn_ua, mismatch_pct, static_phase_error_ps, reset_delay_ps, vctrl_ripple_mv, kvco_mhz_per_v, ref_spur_dbc, window_ns (twice) |
| 0.45, 0.85 or 1.25 | 48 | static error search at that vctrl | static_phase_error_ps |

A value of SIGNOFF_VCTRL that is not a number or lies outside 0.40 to 1.30 V stops the bench with an error.

## Static error search

The first pump bench took about 40 s of one core a sample, in three runs of six reference cycles at a 5 ps maximum step. Its first two runs sat at fixed source offsets, which the reference buffer and the fb inverters shift by about 160 ps, so it fitted a line through two points far from lock. 144 such runs would take about 96 core-minutes.

The search now starts with the fb source delayed by 158 ps, which lands its edge within about 15 ps of the lock point at every corner. Each run lasts four reference cycles and gives the net charge of the last two. The next run is placed at the zero predicted from the pump's nominal 400 uA, at least 8 ps away. Once the zero lies between the last two runs, or within 4 ps of them, the straight line between them gives the static phase error. Two runs suffice in most cases.

A 10 ps maximum step moves the result by under 1 ps against 5 ps, and 20 ps by about 2 ps, so 10 ps is used.

| Maximum step | Edge offset (ps) | Net charge a cycle (fC) | Run (s) |
|---|---|---|---|
| 5 ps | 0.04 | 3.43 | 12.5 |
| 10 ps | 0.23 | 3.25 | 7.8 |
| 20 ps | 0.42 | 2.77 | 5.4 |
| 50 ps | -2.28 | 3.41 | 4.5 |

These are one run at typical, vctrl 0.85 V, on a machine shared with other simulations.

## Operating point

Each run spends about 2,500 Newton iterations on its initial solution, because vctrl and the top of C1 have no DC path but the off switches, and ngspice reaches a solution only by gmin stepping even with both set by .ic. This is about 1 s of every run.

## Time

The runs below were made by `signoff sim` with 16 samples at each corner, one run at a time, on a machine whose eight cores were all busy. The times are wall-clock seconds of ngspice from the first deck to the last waveform.

| Corner | Sampled run, mean (s) | Sampled run, longest (s) | Run without SIGNOFF_VCTRL (s) | Whole bench (s) |
|---|---|---|---|---|
| tt_1v80_27c | 13.0 | 18.5 | 77 | 717 |
| ss_1v71_85c | 14.5 | 23.5 | 82 | 795 |
| ff_1v89_m40c | 14.4 | 18.1 | 86 | 791 |

The whole bench over the three corners, three control voltages and 16 samples took 38.4 minutes of one core, against about 40 that CI allows it. A separate `signoff sim` of three static error runs at ss_1v71_85c and 0.45 V, one of them a three-run search, took 42.9 s of processor time (user and system) in 42.6 s of wall-clock time, so signoff's runs use one thread and the wall-clock figures above are core time.
