# Pump bench runs and their time

## Runs

signoff runs the pump bench once at each corner for the rows that have no control-voltage point, with SIGNOFF_VCTRL unset and no mismatch. The static_phase_error row runs it again for each vctrl of 0.45, 0.85 and 1.25 V and each of 16 mismatch samples, with SIGNOFF_VCTRL set and a sample seed. Only the runs with SIGNOFF_VCTRL are judged against that row, and only the run without it against the others, so the bench does different work in the two cases.

| SIGNOFF_VCTRL | Runs a corner | Work | Figures |
|---|---|---|---|
| unset | 1 | pump currents and idle supply at every trim, replica loop gain by injection, static error and a run at the lock point at 0.45, 0.85 and 1.25 V, recovery runs, window search, largest VCO gain | up_ua, dn_ua, mismatch_pct, overdrive_dn_pct, supply_ma, replica_gain_db, replica_margin_deg, static_phase_error_ps (0.85 V), reset_delay_ps, vctrl_ripple_mv, overdrive_recovery_ns, enable_recovery_ns, trim_recovery_ns, kvco_mhz_per_v, ref_spur_dbc, window_ns (twice) |
| 0.45, 0.85 or 1.25 | 48 | static error search at that vctrl | static_phase_error_ps |

A value of SIGNOFF_VCTRL that is not a number or lies outside 0.40 to 1.30 V stops the bench with an error.

The times of the bench since the replica loop are given in the note on the pump replica loop.

## Static error search

The static phase error is the edge offset (fb minus ref at the detector) at which the net charge into the filter over one reference cycle is zero. Each static error run is one transient of four reference cycles, stepped as the next section but one describes. The fb source is piecewise linear, so that every cycle has its own fb delay. The first two cycles sit at the lower delay of a pair and the last two at the upper delay, 16 ps later. The second cycle at each delay is measured, from 1 ns before its ref edge to 1 ns before the next, as the change of C2·vctrl + C1·vint. The straight line through the two measured cycles gives the zero. When the zero lies more than 4 ps outside the pair, a second run is made with its pair centred on that zero, and a third if needed.

The first cycle of a run is never measured. It follows the operating point and the opening of the preset gate, and its charge differs from that of the next cycle at the same delay by up to 8.8 fC (about 13 ps of offset) at ff_1v89_m40c. A cycle that follows a change of delay also carries a little of the previous cycle's charge, because the replica amplifier is still following the step that this charge put on vctrl. Over the 36 runs of the comparison below, this memory was -2.5% to +1.2% of the change in charge between the two delays. A fit through the cycle right after the change would have moved the zero by up to 0.4 ps, and by 0.7 ps in a run whose zero lay far outside its pair. The second cycle at each delay avoids that error, so each measured cycle follows one at its own delay, as in a settled loop.

The centre of the first pair is the fb delay of 158 ps, which puts the fb edge on the ref edge at typical, moved by a shift for the process and one for vctrl. The shifts are the mean distances from the first placement to the zero in the 16-sample CI run of the previous search at commit cceb70f.

| Process | Shift (ps) |
|---|---|
| tt | -2 |
| ss | +14 |
| ff | -20 |

| vctrl (V) | Shift (ps) |
|---|---|
| 0.45 | +10 |
| 0.85 | 0 |
| 1.25 | -3 |

The vctrl shift is interpolated linearly between these points. The samples spread about this placement with a standard deviation of 5 to 9 ps, so the zero lies within the accepted 24 ps (the pair and 4 ps on either side) in most runs. Two of the 36 runs below needed a second run.

A 10 ps fixed maximum step moves the result by under 1 ps against 5 ps, and 20 ps by about 2 ps. The decks now take a 50 ps maximum step with reltol 1e-4 (section Step control).

| Maximum step | Edge offset (ps) | Net charge a cycle (fC) | Run (s) |
|---|---|---|---|
| 5 ps | 0.04 | 3.43 | 12.5 |
| 10 ps | 0.23 | 3.25 | 7.8 |
| 20 ps | 0.42 | 2.77 | 5.4 |
| 50 ps | -2.28 | 3.41 | 4.5 |

These are one run of the earlier search at typical, vctrl 0.85 V, on a machine shared with other simulations.

## Operating point

vctrl and the top of C1 have a DC path only through the preset gate, and the initial solution of the pump decks is hard to find. In the CI run of the previous search, dynamic gmin stepping failed in every static error run at ff_1v89_m40c, in about half of them at ss_1v71_85c and in a quarter at tt_1v80_27c, and true gmin stepping often failed after it, before source stepping or the transient operating point found the solution. Every pump deck now sets gminsteps=0, so ngspice goes to source stepping first. The solution is the same node for node (ff_1v89_m40c, vctrl 0.85 V, sample 1), and the nominal runs below give the same currents, window and VCO gain as before.

The table gives the processor time of ngspice for parsing and the operating point alone, the mean over the static error decks of samples 1 and 3 at vctrl 0.45 and 1.25 V.

| Corner | With gmin stepping (s) | gminsteps=0 (s) |
|---|---|---|
| tt_1v80_27c | 2.14 | 1.15 |
| ss_1v71_85c | 2.61 | 1.59 |
| ff_1v89_m40c | 3.10 | 1.91 |

The static error decks save only the four vectors that they write. This takes 0.9 s off a run at ff_1v89_m40c and leaves the waveform file unchanged.

## Comparison with the previous search

The previous search (commit 80d510b) and this one (commit 7600224) were run by `signoff sim signoff/gincolt.toml pump --corner X --samples 4 -j 1`, one after the other at each corner and side by side with each other, so at most two of these ngspice runs were active at a time, alongside other simulations on the machine. Both use signoff's own mismatch seeds, and the previous search gave exactly the figures of the CI run on every sample. Times are wall-clock seconds from the first deck to the last waveform of each sampled run.

| Corner | vctrl (V) | Sample | Previous (ps) | New (ps) | Difference (ps) | Previous runs | New runs | Previous (s) | New (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 | 1 | 22.13 | 22.02 | -0.12 | 2 | 2 | 14.2 | 17.5 |
| tt_1v80_27c | 0.45 | 2 | -1.02 | -1.18 | -0.16 | 2 | 1 | 12.1 | 7.2 |
| tt_1v80_27c | 0.45 | 3 | 1.39 | 1.22 | -0.18 | 2 | 1 | 13.7 | 10.3 |
| tt_1v80_27c | 0.45 | 4 | 12.61 | 12.42 | -0.19 | 2 | 1 | 13.8 | 8.1 |
| tt_1v80_27c | 0.85 | 1 | 8.32 | 8.12 | -0.20 | 2 | 1 | 13.6 | 9.8 |
| tt_1v80_27c | 0.85 | 2 | -6.53 | -5.93 | +0.59 | 2 | 1 | 19.2 | 7.9 |
| tt_1v80_27c | 0.85 | 3 | -8.46 | -8.31 | +0.14 | 2 | 1 | 17.4 | 7.8 |
| tt_1v80_27c | 0.85 | 4 | 0.17 | 0.29 | +0.12 | 2 | 1 | 14.4 | 10.0 |
| tt_1v80_27c | 1.25 | 1 | 6.21 | 6.70 | +0.49 | 2 | 1 | 16.1 | 7.9 |
| tt_1v80_27c | 1.25 | 2 | -8.60 | -8.37 | +0.23 | 2 | 1 | 15.0 | 8.8 |
| tt_1v80_27c | 1.25 | 3 | -10.34 | -10.33 | +0.01 | 2 | 1 | 11.3 | 8.5 |
| tt_1v80_27c | 1.25 | 4 | -1.99 | -1.99 | -0.00 | 2 | 1 | 11.9 | 8.9 |
| ss_1v71_85c | 0.45 | 1 | 30.70 | 30.74 | +0.04 | 3 | 2 | 22.2 | 15.3 |
| ss_1v71_85c | 0.45 | 2 | 1.41 | 1.81 | +0.40 | 2 | 1 | 12.0 | 7.4 |
| ss_1v71_85c | 0.45 | 3 | 3.87 | 4.11 | +0.24 | 2 | 1 | 14.6 | 8.0 |
| ss_1v71_85c | 0.45 | 4 | 18.12 | 17.84 | -0.29 | 3 | 1 | 17.6 | 8.0 |
| ss_1v71_85c | 0.85 | 1 | 14.59 | 14.69 | +0.10 | 2 | 1 | 14.9 | 7.7 |
| ss_1v71_85c | 0.85 | 2 | -5.00 | -4.67 | +0.33 | 2 | 1 | 14.2 | 8.8 |
| ss_1v71_85c | 0.85 | 3 | -6.94 | -6.99 | -0.05 | 2 | 1 | 14.9 | 12.0 |
| ss_1v71_85c | 0.85 | 4 | 4.12 | 4.45 | +0.33 | 2 | 1 | 12.3 | 8.6 |
| ss_1v71_85c | 1.25 | 1 | 11.61 | 11.45 | -0.16 | 2 | 1 | 15.8 | 8.9 |
| ss_1v71_85c | 1.25 | 2 | -8.06 | -7.88 | +0.19 | 2 | 1 | 16.5 | 8.5 |
| ss_1v71_85c | 1.25 | 3 | -9.17 | -8.96 | +0.22 | 2 | 1 | 17.3 | 8.7 |
| ss_1v71_85c | 1.25 | 4 | 1.04 | 1.31 | +0.27 | 2 | 1 | 13.2 | 7.2 |
| ff_1v89_m40c | 0.45 | 1 | 13.76 | 13.87 | +0.11 | 2 | 1 | 16.9 | 9.7 |
| ff_1v89_m40c | 0.45 | 2 | -3.66 | -3.46 | +0.20 | 2 | 1 | 12.7 | 9.3 |
| ff_1v89_m40c | 0.45 | 3 | -2.07 | -2.26 | -0.20 | 2 | 1 | 13.5 | 8.3 |
| ff_1v89_m40c | 0.45 | 4 | 6.66 | 6.31 | -0.35 | 2 | 1 | 15.1 | 8.9 |
| ff_1v89_m40c | 0.85 | 1 | 0.94 | 0.38 | -0.56 | 2 | 1 | 14.4 | 9.7 |
| ff_1v89_m40c | 0.85 | 2 | -10.62 | -10.40 | +0.22 | 2 | 1 | 15.7 | 9.8 |
| ff_1v89_m40c | 0.85 | 3 | -14.35 | -12.93 | +1.42 | 2 | 1 | 16.5 | 8.7 |
| ff_1v89_m40c | 0.85 | 4 | -5.68 | -5.75 | -0.07 | 2 | 1 | 18.3 | 8.3 |
| ff_1v89_m40c | 1.25 | 1 | -1.08 | -0.42 | +0.66 | 2 | 1 | 16.5 | 8.7 |
| ff_1v89_m40c | 1.25 | 2 | -13.28 | -12.61 | +0.67 | 2 | 1 | 17.2 | 10.0 |
| ff_1v89_m40c | 1.25 | 3 | -16.69 | -15.14 | +1.56 | 2 | 1 | 18.1 | 9.3 |
| ff_1v89_m40c | 1.25 | 4 | -7.77 | -6.94 | +0.83 | 2 | 1 | 16.8 | 8.7 |

| Corner | Previous, mean (s) | New, mean (s) | Ratio |
|---|---|---|---|
| tt_1v80_27c | 14.4 | 9.4 | 0.65 |
| ss_1v71_85c | 15.5 | 9.1 | 0.59 |
| ff_1v89_m40c | 16.0 | 9.1 | 0.57 |
| all | 15.3 | 9.2 | 0.60 |

Wall-clock time on the shared machine varies by a few seconds from run to run. The processor time (user and system) of one sample (vctrl 0.85 V, sample 2) run alone, bench and ngspice together, is steadier.

| Corner | Previous (s) | New (s) | Ratio |
|---|---|---|---|
| tt_1v80_27c | 15.1 | 8.8 | 0.58 |
| ss_1v71_85c | 16.5 | 8.5 | 0.52 |
| ff_1v89_m40c | 16.8 | 9.1 | 0.54 |

The charge does not rise linearly with the offset. At ff_1v89_m40c its slope is 0.6 to 0.7 fC/ps over 16 ps but reaches 0.8 to 0.95 fC/ps where the two edges lie within about 8 ps of each other, so a straight line through two points reads the zero with an error that grows with their spacing. The previous search ends with a pair up to 47 ps wide at ff_1v89_m40c, because its first run lands 12 ps late and the next is placed from a nominal 400 uA. Both differences over 1 ps come from such pairs. A run with a pair only 4 ps wide about each zero shows this (same samples, same deck, run directly with ngspice in signoff's start-up settings).

| Corner | vctrl (V) | Sample | Previous (ps) | New (ps) | 4 ps pair (ps) |
|---|---|---|---|---|---|
| ff_1v89_m40c | 0.85 | 1 | 0.94 | 0.38 | 0.34 |
| ff_1v89_m40c | 0.85 | 3 | -14.35 | -12.93 | -13.09 |
| ff_1v89_m40c | 1.25 | 1 | -1.08 | -0.42 | -1.25 |
| ff_1v89_m40c | 1.25 | 2 | -13.28 | -12.61 | -12.24 |
| ff_1v89_m40c | 1.25 | 3 | -16.69 | -15.14 | -14.72 |
| ff_1v89_m40c | 1.25 | 4 | -7.77 | -6.94 | -7.52 |
| tt_1v80_27c | 0.85 | 2 | -6.53 | -5.93 | -6.49 |

The new search lies within 0.83 ps of the narrow pair in these cases, and the previous one within 1.97 ps.

The nominal runs (SIGNOFF_VCTRL unset) give the same up_ua, dn_ua, mismatch_pct, kvco_mhz_per_v and window_ns as before at all three corners. The figures of the run at the lock point move with the new zero by at most 0.52 ps (reset_delay_ps), 0.0012 mV (vctrl_ripple_mv) and 0.16 dB (ref_spur_dbc). The nominal run took 56, 64 and 77 s at tt, ss and ff, against 75, 97 and 100 s before, because every deck of the bench skips gmin stepping.

## Time

A full `signoff sim signoff/gincolt.toml pump --corner ss_1v71_85c -j 1` at commit 7600224, with all 16 samples, took 496 s of wall-clock time and 495 s of processor time, on the shared machine with at most one other pump bench run beside it. Its 48 sampled runs took 8.6 s on average and 16.4 s at most (4 of them needed a second run), and the nominal run 64 s. Every sample lies within 0.73 ps of the CI run of the previous search (mean difference +0.21 ps), and the row's figures agree.

| vctrl (V) | Previous, mean + 3 sigma (ps) | New (ps) | Previous, mean - 3 sigma (ps) | New (ps) |
|---|---|---|---|---|
| 0.45 | 39.64 | 39.65 | -13.39 | -12.94 |
| 0.85 | 22.95 | 23.50 | -18.59 | -18.58 |
| 1.25 | 19.58 | 19.80 | -20.54 | -20.52 |

| Corner | Previous, 16-sample runs (s) | Previous, estimate (s) | New (s) |
|---|---|---|---|
| tt_1v80_27c | 717 | 766 | about 506 |
| ss_1v71_85c | 795 | 839 | 496 |
| ff_1v89_m40c | 791 | 867 | about 515 |

The 16-sample runs of the previous search are those of the earlier version of this note, on a machine whose eight cores were all busy. Each estimate is the nominal run plus 48 times the mean sampled run of the comparison above, made on the same day as the new runs. The new whole bench over the three corners comes to about 25 minutes of one core, against 38.4 minutes measured and about 41.2 estimated for the previous search.

## Step control

The static error, window and lock-point decks take a 50 ps maximum step with reltol 1e-4, so that the truncation error sets the step. It follows each pulse closely and strides through the quiet part of the cycle. Every deck of the bench also runs ngspice on one thread (`set num_threads=1`), which the decks had left to ngspice's default before. With two threads a static error deck took 6.3 s of wall-clock time and 10.9 s of processor time, and with one thread 8.5 s of both.

One sampled static error deck at ff_1v89_m40c (vctrl 1.25 V, sample 1) was run at several settings, each measured as the bench measures it. The zero from the two measured cycles of that run was as follows.

| Step | reltol | Zero (ps) | Processor time |
|---|---|---|---|
| 1 ps fixed | 1e-4 | -20.483 | reference |
| 2 ps fixed | 1e-3 | -20.477 | |
| 10 ps fixed (before) | 1e-3 | -19.624 | 8.5 s (one thread) |
| 50 ps maximum | 1e-4 (now) | -20.481 | about 4.8 s |
| 50 ps maximum | 1e-5 | -20.572 | |

Over 12 samples at each corner (`signoff sim signoff/gincolt.toml pump --corner C --samples 4 -j 1`, the tree of commit 1592529 with one thread against the new step control) the sampled results moved by -1.20 to +0.90 ps, most by under 0.5 ps. The largest moves were at ff_1v89_m40c and 1.25 V (-1.0 to -1.2 ps), where the fixed 10 ps step read late as in the table. A sampled run took 6 to 21 s against 10 to 34 s on the same machine, run side by side. The nominal runs (`--samples 0 -j 1`) gave the same currents, mismatch, replica loop and recovery figures, the static error within 0.27 ps, the reset delay within 0.8 ps, the ripple within 2.1%, the spur within 0.19 dB and the window within 0.3 ps, in 131, 138 and 168 s at tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c against 351, 351 and 395 s for the earlier decks with one thread on a busier machine.
