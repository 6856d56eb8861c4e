# CI run time

## Counting

CI must stay within 180 core-minutes, so that a machine with two cores finishes it inside 120 minutes. Two figures are given for each clean-clone run. The first is the sum of the benches' own times: signoff starts each run of a bench in its own folder, and its time runs from the creation of that folder's command.log to the last line written into it (`stat -c %W` and `%Y`). The second is the processor time (user and system) of the whole `bash .ci/run`, measured by `/usr/bin/time -v`, which also holds pytest, the builds and signoff's own work.

The sums given before commit 5f6d65f (170 core-minutes at 157a766 and 181.2 at 8ecae44) took each run's time from the command file that signoff writes when it queues a run, so they also counted the time that a run waited for a free core. Those figures overstate the benches' own times.

Both figures grow when eight simulations share the machine. The loop bench at tt_1v80_27c took 18.2 minutes of one core with two to four other simulations on the machine (signoff sim at commit c446e82's tree) and 27.1 minutes in the CI run below. The lock bench took 20.1 minutes with about six others (make lock at b066438) and 32.4 minutes in CI.

## Attempt 1

The pump bench's decks had left ngspice its default thread count, against the project's rule of one thread a run, so a sampled static error deck took 6.3 s of wall-clock time and 10.9 s of processor time. All of its decks now run on one thread, and its pulse decks and the model bench's charge decks step by the truncation error at reltol 1e-4 with a 50 ps maximum step, which reads the static error and the charge gain as closely as the fixed 5 ps step and takes about 40% less time than the fixed 10 ps step (doc/notes/pump-bench-time.md, doc/notes/model-bench-measurements.md). The loop bench now takes its DTC gain from the model's curve of the corner rather than a staircase of its own, and whole tuning curves only of the bands that reach its channel (doc/notes/loop-bench.md).

Clean-clone CI run at commit 5f6d65f (`bash .ci/run` with the copied lock, 8 cores, eight runs at a time): green, SIGNOFF OPEN, 40.2 minutes. The benches' own times add up to 205.4 core-minutes, and the run used 206.0 minutes of processor time. Both miss the 180 allowed.

| Bench | tt_1v80_27c (min) | ss_1v71_85c (min) | ff_1v89_m40c (min) | Sum (min) | Earlier run at 74c764c (min) |
|---|---|---|---|---|---|
| loop | 27.1 | 24.9 | 29.1 | 81.1 | stopped before the end |
| lock | 32.4 | | | 32.4 | stopped before the end |
| model | 8.9 | 8.8 | 10.6 | 28.4 | 35.2 |
| pump, nominal and 48 sampled runs a corner | 6.6 | 7.4 | 7.9 | 21.9 | 36.4 |
| dtc | 3.6 | 3.5 | 3.7 | 10.8 | 11.6 |
| vco | 3.6 | 3.1 | 3.8 | 10.6 | 12.4 |
| divider | 2.0 | 1.8 | 1.9 | 5.6 | 8.7 |
| sign_flop | 1.7 | 1.7 | 1.9 | 5.3 | 5.9 |
| freq_counter | 1.1 | 1.1 | 2.8 | 5.0 | 6.0 |
| logic (no corner) | 4.4 | | | 4.4 | 4.4 |

In that run the loop bench also measured the charge gain of code 01, which the charge runs still added for the static error after 400 uA had moved to code 10, so it ran two trims instead of its own alone (about 0.5 minutes a corner). Commit 787b35e adds the nominal code instead.

The bias and ref_buffer decks are signoff's own deck runs and leave no command.log, and they take seconds. The run at 74c764c was stopped by a shutdown of the machine with the loop and lock benches still running.

The pump and model benches fell by 21 core-minutes, but the two closed-loop benches on transistors hold 113.5 of the 205.4, and they ran about half as long again as on a quieter machine. Their time is set by the transistor VCO's 10 ps step and the behavioural settle's 200 cycles (doc/notes/loop-bench.md), which the loop's figures rest on. A tighter reltol with a longer step, which saves 40% in the pump's decks, made the settle deck slower (113 s against 70 s for 45 cycles at typical), so it was not kept there.

The clean-clone CI run at commit 787b35e, with the loop bench on its own trim alone, was green with SIGNOFF OPEN and the same 76 of 83 items, and signoff's results table was the same in every figure. It took 35.6 minutes on 8 cores. The benches' own times add up to 194.1 core-minutes and the run used 194.9 minutes of processor time, both still past the 180 allowed.

| Bench | tt_1v80_27c (min) | ss_1v71_85c (min) | ff_1v89_m40c (min) | Sum (min) |
|---|---|---|---|---|
| loop | 22.2 | 19.9 | 24.7 | 66.8 |
| lock | 26.5 | | | 26.5 |
| model | 9.1 | 9.1 | 10.8 | 28.9 |
| pump, nominal and 48 sampled runs a corner | 8.2 | 9.3 | 9.0 | 26.6 |
| vco | 4.5 | 3.9 | 4.9 | 13.3 |
| dtc | 3.8 | 3.6 | 3.8 | 11.2 |
| divider | 2.0 | 1.8 | 2.1 | 5.8 |
| sign_flop | 1.9 | 1.6 | 1.8 | 5.4 |
| freq_counter | 1.2 | 1.2 | 2.8 | 5.3 |
| logic (no corner) | 4.2 | | | 4.2 |

The two runs differ by 11 core-minutes, most of it in the loop and lock benches (93.3 against 113.5), which shows how far the sharing of the machine moves these figures between runs of nearly the same work.

## Attempt 2: simulator settings on the heaviest decks

Scratch runs on copies of the decks of the clean-clone run at 787b35e at tt_1v80_27c, each on one thread:

| Change | Deck | Time | Effect on the result | Kept |
|---|---|---|---|---|
| none, three other simulations on the machine | steady, first 40 ns | 52.8 s, of which 40.9 s analysis and 14.1 s netlist expansion and parsing | | |
| `option bypass=1` | steady, first 40 ns | 27.4 s of analysis | tank edges 91 ps apart after 40 ns, vctrl 0.676 V against 0.733 V | no |
| maximum step 15 ps, 20 ps | steady, whole | 172 s, 198 s against 202 s | the step is set by the truncation error, not the maximum | no |
| maximum step 50 ps, 100 ps | settle, whole | 329 s, 320 s against 404 s | edge offsets up to 1.56 ps and 2.36 ps from the 25 ps run, settle error 1.78 ps and 1.64 ps against 1.11 ps | no |
| eight copies at once | steady, first 40 ns | 41.7 to 53.8 s, mean 48.0 s | | |
| eight copies at once, four at once | pump static error sample | mean 6.4 s and 6.0 s against 6.4 s alone | | |

Fewer runs at a time would not shorten the benches. Eight copies of a whole-loop deck at once took no longer than one copy beside three other simulations, and a pump sample deck gains 6% with four at once against eight. Within a whole-loop deck, the matrix load (the BSIM4 evaluations of about 990 device instances) takes three quarters of the analysis. Each run of the full netlist spends about 14 s on subcircuit and parameter expansion before it starts, which is 10 to 12 runs a corner in the loop bench and 5 in the lock bench.

The oscillator's start-up can't be cut much in the tuning runs either. In a run of band 4 at 0.8 V from the usual start, the frequency of a 4 ns window starting at 5 ns lies 98 ppm (tt), 59 ppm (ss) and 199 ppm (ff) below that of the window from 10 ns. It takes 8 ns at tt and ss, and more at ff, to come within 5 to 25 ppm.

No change was kept. Where the time goes in the run at 787b35e is listed below (seconds from the deck's creation to its log's last line).

| Bench at tt_1v80_27c | Runs |
|---|---|
| loop | settle 449, steady 194, step 173, vco_load 77, step_align 70, preset_0 32, pump_charge 30, vco_pairs 29, preset_1 29, three alignment probes 66, the other block measurements about 140 |
| lock | main run 1352, align_zero 102, align_coarse 78, presets 57 |
| model | pump_charge 115, vco_load 84, vco_curves 58, sense 48, isf_kicked 34, isf_free 27, vco_pairs 27, amp_detect 22, the co-simulation about 40 |

## Attempt 3: a faster plant, and a run on a quiet machine

The co-simulations' plant (model/plant.py) was rewritten for speed with every trace kept bit for bit: the filter's two- and three-state products unrolled in their original order, the tuning curve's slopes computed once, and the phase gain over a segment reused. Compared on 48 cold starts at three corners, two seeds, with and without noise, and on the logic bench's own output, every trace and figure was equal. The plant alone runs 3.4 times as fast and the co-simulation 1.4 times, since cocotb and Icarus take the rest. In CI the logic bench ran 2,105 reference cycles a second against 1,667 at 787b35e.

The clean-clone CI run at commit e36d96a (`bash .ci/run` with the copied lock, 8 cores, eight runs at a time, and nothing else running on the machine) was green with SIGNOFF OPEN, 77 of 83 items, in 27.7 minutes. The benches' own times add up to 160.0 core-minutes, and the run used 161.2 minutes of processor time. Both are within the 180 allowed.

| Bench | tt_1v80_27c (min) | ss_1v71_85c (min) | ff_1v89_m40c (min) | Sum (min) | Run at 787b35e (min) |
|---|---|---|---|---|---|
| loop | 18.2 | 16.6 | 20.0 | 54.8 | 66.8 |
| model | 8.3 | 8.2 | 9.7 | 26.3 | 28.9 |
| pump, nominal and 48 sampled runs a corner | 6.3 | 7.1 | 7.5 | 20.9 | 26.6 |
| lock | 20.3 | | | 20.3 | 26.5 |
| vco | 3.5 | 3.1 | 3.7 | 10.2 | 13.3 |
| dtc | 3.4 | 3.2 | 3.6 | 10.1 | 11.2 |
| divider | 1.5 | 1.6 | 1.6 | 4.8 | 5.8 |
| sign_flop | 1.7 | 1.5 | 1.6 | 4.8 | 5.4 |
| freq_counter | 1.1 | 0.9 | 2.3 | 4.3 | 5.3 |
| logic (no corner) | 3.3 | | | 3.3 | 4.2 |

Apart from the co-simulations (the logic bench and the model bench's cold starts, about 1.5 core-minutes together), the benches ran the same decks as at 787b35e. The rest of the fall comes from the machine. The lock bench's main run took 962 s against 1352 s, and the loop bench's steady run at typical 138 s against 194 s, and 202 s in the scratch runs of attempt 2, which shared the machine with other simulations. The other load during the runs at 5f6d65f and 787b35e was not recorded. The row is met in this run, with 20 core-minutes to spare, on a machine that runs CI alone. A run beside other work can still pass 180, as the earlier runs show.

The clean-clone run at commit 794fdf3, the same work, was green with the same results table in 27.2 minutes, with 155.9 core-minutes of the benches' own times and 157.1 minutes of processor time.

## Attempt 4: the closed-loop benches with the extracted DTC

At ed4da51 the benches of signoff/gincolt.toml took 215 core-minutes, of which the loop bench took 72.8 (three corners), the lock bench 31.1 and the model bench 28.8. The run below shows where the loop bench's time goes once the extracted DTC sits in its decks. `signoff sim signoff/gincolt.toml loop --corner tt_1v80_27c` on the tree of commit 6c96cde, after `make build layout extract`, took 36.1 minutes, and the command used 29.4 minutes of processor time (user and system, children included, by `/usr/bin/time -v`). The load average on the 8 cores was 9 to 12 throughout, with seven workers sharing the machine. The bench read settle_error_ps 1.2618, count_errors 0, correction_pct 34.9873 and agreement_pct 2.03224.

| Runs of the loop bench at tt_1v80_27c | Run at 787b35e, schematic DTC (s) | Run at 6c96cde, extracted DTC (s) |
|---|---|---|
| settle | 449 | 617 |
| steady | 194 | 431 |
| step | 173 | 384 |
| step_align | 70 | 202 |
| guide_oscillator, guide_pump | not listed | 45, 4 |
| oscillator runs for the preset | 61 (two) | 114 (four) |
| alignment probes (three) | 66 | 56 |
| vco_load | 77 | 90 |
| pump_charge | 30 | 35 |
| vco_pairs | 29 | 29 |
| the other block measurements | about 140 | 155 |

The extracted DTC's own cost was measured on the step_align deck of that run (73 ns, every block on transistors), run once as it stood and once with the schematic DTC in its place, one after the other with one other simulation of this work on the machine. The deck took 114.6 s of processor time with the extracted block and 89.7 s with the schematic, for 7,469 and 7,489 time points. The extracted block, with its 376 coupling capacitances, therefore adds about 28% to the runs on transistors, and it does so in the cost of each time point rather than through more of them. Of the factor of 2.2 by which steady grew over the run at 787b35e, the block accounts for about 1.3 and the load of the machine for the rest.

The lock bench at the same commit was stopped after its alignment, to keep within two simulations at a time. Its presets took 35 and 49 s, align_coarse 189 s (78 s at 787b35e) and align_zero more than 300 s (102 s). At align_coarse's rate of 2.0 s for each nanosecond simulated, the 1.29 us main run would take about 43 minutes under that load, close to the bench's 45-minute time-out.

### Preset estimate

The loop bench used to take its preset twice at typical. The band's tuning curve in the model's parameters is corrected for trap's frequency error, while the preset runs, on trap at the loop's 10 ps step, are not and read a 1.837 GHz tank about 2.0 MHz low. The estimate therefore lay 48 mV below the preset (0.6852 V against 0.7329 V), past the 40 mV after which the two oscillator runs are taken again about the first result. The estimate is now read where the curve gives the frequency that a 10 ps run reads as N·fref (0.7227 V at typical), so the first pair of runs lies about the preset and the second pair is not needed. At ss_1v71_85c the earlier estimate (0.7148 V) lay 35.9 mV from the preset (0.7507 V) and the runs were not repeated there, so the change saves no run at that corner, and it centres the pair 5.4 mV from the preset instead of 35.9 mV.

The same command with the new estimate, on the same tree otherwise, ran the two preset runs once (28 and 29 s) and took 21.0 minutes and 21.2 minutes of processor time. That run had a load average of 3.5 to 7, so most of its 15 minutes less than the run above comes from the machine, and the saving of the change itself is the two runs, about 1 core-minute a CI run. At ff_1v89_m40c the earlier estimate lay 26.0 mV from the preset (0.9861 V against 1.0121 V) and the new one 5.8 mV, so ff saves no run either. The runs at ss and ff were stopped after their settle deck was written, so their figures were not compared.

| Figure at tt_1v80_27c | Earlier estimate | New estimate |
|---|---|---|
| preset (V) | 0.732916 | 0.733067 |
| phase-domain VCO gain (MHz/V) | 57.958 | 57.382 |
| settle_error_ps | 1.2618 | 1.3112 |
| settled offset (ps) | −52.8 | −52.9 |
| count_errors | 0 | 0 |
| correction_pct | 34.9873 | 34.9885 |
| agreement_pct | 2.0322 | 2.0288 |

The preset moves by 0.15 mV, because the line through the two runs now lies nearer its result, and the phase-domain VCO's gain by 1.0%, since the pair's chord spans other points of the curve. The ten-cycle figures agree within 0.01 percentage points. The settle figure moves by 0.05 ps, which is the size of its own scatter, since it is the largest distance of 30 offsets that carry 0.6 ps rms of cycle-to-cycle noise.

### Tried and not kept

| Change | Result | Kept |
|---|---|---|
| one alignment probe in the settle run, weighed against the pump's DC current at trim 10 as the lock bench does | saves one probe (21 s), but placed the lock point at −63.6 ps against −48.8 ps from two probes and a settled −52.7 ps, so the settle started 89 ps instead of 103 ps from the settled offset and read 1.061 ps against 1.262 ps | no |
| both preset runs in one ngspice session | the second transient's operating point starts from the first run's state, so it read 1.839987 GHz against 1.839965 GHz from a run of its own, moving the preset by 0.19 mV and the slope by 0.4% | no |
| `option gminsteps=0` on guide_oscillator, whose gmin stepping fails before source stepping succeeds | 19.1 s against 15.7 s of processor time, same operating point | no |

The sign flop's thresholds (flop_centre and flop_ends, 21 s) and the pfd window (23 s) feed none of the loop bench's figures, because plant_step_response reads neither the early nor the wide output of the plant. model/params.py requires both, though, so the loop bench can leave them out only once a parameter set may hold them absent. Each run on transistors spends about 15 s of processor time on expanding the netlist and finding its operating point (a run stopped after 20 ps took 15.9 s), and guide_oscillator takes 16 s at every corner, although the guide was added for ss_1v71_85c, where the whole deck's operating point fails without it.

## Next

The change kept saves two oscillator runs at typical, about 1 core-minute a CI run, which is far short of the 35 to 50 core-minutes that CI needs from the loop, lock and model benches. The model bench was not run in this attempt. No saving of that size was found that leaves every figure where it stands. The heavy runs (settle, steady, step and the lock bench's main run) are set by their cycle counts, the transistor VCO's 10 ps step and the settle deck's 25 ps step, which earlier attempts showed the figures rest on. The extracted DTC adds about 28% to every run on transistors. The remaining cuts are a minute or less each: the window and the sign flop's thresholds out of the loop bench once the parameter set allows it (44 s a corner), the guide only where the whole deck's operating point needs it (49 s a corner at tt and ff, if those decks start without it), and the sign flop's trim sweep at a looser reltol if its thresholds hold.

## The run with the DTC's rows in their own configuration

The clean-clone CI run at commit 14abc10 (`bash .ci/run` with the copied lock, 8 cores, nothing else running) took 53.4 minutes and 239.2 minutes of processor time. The benches' own times add up to 241.3 core-minutes: loop 77.7, dtc (signoff/dtc.toml, once a corner) 40.5, model 34.2, lock 29.7, pump 26.4, vco 11.9, divider 6.8, freq_counter 5.1, sign_flop 4.9 and logic 4.0. Both configurations ran in full, one after the other, signoff/gincolt.toml in 36 minutes and signoff/dtc.toml in 15.

The top configuration no longer runs a dtc bench, but the DTC's staircase on the extracted block is dearer than on the schematic. A 100-cycle cut of its deck at ss (scratch, one thread) took 68 s for 64,501 time points, 26% of them rejected, with 3.2 Newton iterations a point and two thirds of the time in the device loads. The bench's step and tolerance (100 ps, reltol 1e-4, trtol 1) are those that hold every delay within 0.1 ps, so they were not changed. CI is therefore still past 180 core-minutes and 30 minutes, and ci_time stays on signoff/pending.

The clean-clone CI run at commit 4781406, whose only change of substance is the gain loop's start at the top step, was green: SIGNOFF OPEN for signoff/gincolt.toml (73 of 77 items, the four failures on signoff/pending) and SIGNOFF PASS for signoff/dtc.toml. It took 50.3 minutes and 229.7 minutes of processor time, and the benches' own times add up to 230.5 core-minutes (loop 73.8, dtc 40.2, model 33.0, lock 27.2).

## Attempt 5: the short benches

The pump, vco, divider, freq_counter and sign_flop benches took 26, 12, 7, 5 and 5 core-minutes in the run at 4781406. The rule for this attempt was that every printed figure stays as it was, and that each mismatch sample of the pump keeps its figure exactly, so only changes that leave the simulated points themselves unchanged were kept. Each change kept was checked by the bench's own output before and after at the same corner, where every figure was equal in all its printed digits.

### Where the pump's time goes

The pump's 48 samples a corner took 253, 329 and 322 s at tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c in that run, and the nominal runs 153, 160 and 197 s. A sample runs a second static error deck only when its zero lies outside the reach of the first pair, which happened in 2, 8 and 0 of the 48 samples. Almost every sample is therefore one ngspice run. `rusage all` on the first run of one sample (ss_1v71_85c, vctrl 1.25 V, sample 2, one thread) shows where its 5.75 s go:

| Part of the run | Time (s) | Counts |
|---|---|---|
| netlist loading, subcircuit and parameter expansion, parsing | 0.31, 0.40, 0.15 | |
| operating point | 1.57 | 3,255 iterations, source stepping fails and the transient operating point takes over |
| transient to 40.5 ns | 3.47 | 1,666 time points, 346 of them rejected, 5,970 iterations |

The operating point and the transient fix the figure, so neither was touched. The static error of a sample is a small difference of two charges, and it moves by hundredths of a picosecond with any change in the path to the operating point (below).

### Changes kept

| Commit | Bench | Change | Check |
|---|---|---|---|
| 0a532e3 | divider | The first pass ends at 20 ns instead of 32 ns, since it reads only the second divider edge, which falls near 8 ns at every corner. The margin sweep's stop counts from the same window, so it ends 12 ns sooner too. | Every point before the new stop is equal to the run at 4781406 (scratch runs of its decks at tt_1v80_27c). The first pass takes 2,208 time points instead of 3,528 and the sweep 6,470 instead of 8,270. |
| 2136a94 | pump | The window and lock decks write their fb delay into `.param off` instead of setting it by `alterparam` and `reset`, which expanded the netlist a second time in each of the 17 runs a corner. | A window deck at tt_1v80_27c wrote the same waveform, bit for bit, both ways. |
| 3dcbffe | pump | The 14 runs of the window search share one ngspice session (spice.Session, ngspice in pipe mode). Each later run moves the fb delay by `alterparam` and rebuilds the circuit by `reset`, as the separate decks did, and gives `option reltol=1e-4` again, which the reset undoes. | At ss_1v71_85c all 14 waveforms are equal bit for bit to those of separate runs. |
| 42cea06 | vco | The detector deck runs its first frequency without `alterparam` and `reset`, since the deck already holds that frequency. | The three detector waveforms at tt_1v80_27c are equal bit for bit, and detect.log shows two resets instead of three. |

Each bench was run with `signoff sim signoff/gincolt.toml BENCH --corner C -j 1`, once on a copy of the tree at cc03ab4 and once on the new tree, both at the same time, with other work on the machine (load average 5 to 9). Processor time is user and system time of the whole command, by `/usr/bin/time`.

| Bench and corner | Processor time at cc03ab4 (s) | Processor time after (s) | Figures |
|---|---|---|---|
| divider, tt_1v80_27c | 134.9 | 122.6 | all 11 equal (count_errors 0, delay_ps 550.416, f_max_ok_ghz 3, power_mw 0.603627, input_cap_ff 8.59831) |
| pump without samples, ss_1v71_85c, at 2136a94 | 174.5 | 175.4 | all 17 equal (static_phase_error_ps −3.90186, reset_delay_ps 244.766, window_ns 1.28747 and 1.3153, kvco_mhz_per_v 78.4108) |
| pump without samples, ss_1v71_85c, at 3dcbffe | 169.0 | 163.5 | all 17 equal |
| vco, tt_1v80_27c | 256.1 | 250.5 | all 33 printed lines equal (kvco_min_mhz_per_v 46.785, amp_threshold_high_spread_mv 2.25032, power_mw 13.7617) |

The divider saves about 12 s a corner, and at ff_1v89_m40c (at db65226) it printed every figure as in the CI run at 4781406, in 143.8 s of processor time. Without their own reset, the pump's 17 window and lock decks took 62.5 s of wall time against 64.2 s, a saving of about 0.1 s a run that the whole bench's scatter hides. The shared session then brought the window search from 52.8 s to 43.8 s of wall time, about 0.6 s a run. The vco saves one expansion, about a second. Together the changes save about 1.1 core-minutes a CI run, 36 s in the divider, 28 s in the pump and 3 s in the vco.

The pump at ss_1v71_85c with its samples (`signoff sim -j 2 signoff/gincolt.toml pump --corner ss_1v71_85c`) printed every figure of the nominal run and the static_phase_error_ps of all 48 samples exactly as in the CI run at 4781406, both at 42cea06 and at 3dcbffe, and took 596 s and 538 s of processor time under different loads. The sample decks themselves are unchanged by these commits. The same 48 samples on the tree at cc03ab4, run one at a time, also matched the CI run in every sample, so the samples are reproducible from run to run.

## Attempt 5: the closed-loop runs

The loop bench's runs at tt_1v80_27c in the clean-clone CI run at 4781406 took 517 s for the settle, 190 s for step, 161 s for steady and 81 s for step_align, with 69 s for the three alignment probes, 62 s for the two preset runs and 9 s for the two guide runs. The lock bench took 1307 s for its main run, 146 s for align_zero, 113 s for align_coarse and 63 s for its presets. Three changes were kept.

The loop bench no longer measures the pfd's window and the sign flop's thresholds (pfd_window, flop_centre and flop_ends, 20, 11 and 7 s in that run), since its step response reads neither the early nor the wide output. A parameter set may hold both as null, as the loop bench's model_params.json now does, and reading either from such a set raises ParamsError, so the plant refuses to compare and the model bench's figures refuse to run on it. The step response builds its plant with compare=False, which skips both comparisons and gives the same offsets as with a full set (tests/test_model_params.py).

The phase-domain decks (the settle and the three alignment probes) carry only the sign flop's fb and ref delay stages, since nothing in them reads early. The sense amplifier, the latch and the trim units' drivers go, and fb and ref keep the flop's own load. The settle deck of the CI run, run whole in scratch beside one other simulation (one thread, plain ngspice), gave:

| Settle deck at tt_1v80_27c | Whole sign flop | Delay stages alone | Whole sign flop, 24 ps maximum step |
|---|---|---|---|
| processor time (s) | 456.6 | 392.0 | 449.6 |
| time points, of which rejected | 122,698, 16,325 | 122,277, 16,037 | 125,041 |
| Newton iterations | 426,230 | 421,012 | |
| settle_error_ps | 1.117 | 1.151 | 0.928 |
| mean of the last 30 offsets (ps) | −55.603 | −55.594 | −55.490 |
| largest offset change from the whole flop (ps) | | 0.31 | 0.61 |

The run with the whole flop matches the CI run's offsets within 0.005 ps. The stand-in saves 14% and moves the settle figure by 0.034 ps. A maximum step 4% shorter, which only changes where the time points fall, moves the figure by 0.19 ps, so the stand-in's change lies well inside the figure's own numerical scatter. Without any sign flop, a 180 ns cut of the same deck took 39.8 s against 47.1 s.

The lock bench now takes the two halves' operating points as .nodeset before its runs on transistors, as the loop bench does (doc/notes/loop-bench-operating-point.md). Without them, each of its three runs on transistors fell back to source stepping after both gmin steppings failed. With signoff's `ngbehavior=hsa` in a scratch `.spiceinit`, the lock bench's align_coarse deck cut at 20 ps took 17.9 s with stepping and 3.5 s with the guide, and the two guide runs take 8.9 and 1.4 s. That saves about 33 s a lock run.

`signoff sim signoff/gincolt.toml loop --corner tt_1v80_27c` and `signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c` on commit 1c76f9f, one beside the other with a load average of 7 to 9 on the 8 cores, used 23.6 and 30.5 minutes of processor time (by `/usr/bin/time -v`). Their figures against the CI run:

| Figure at tt_1v80_27c | CI run at 4781406 | Commit 1c76f9f |
|---|---|---|
| loop settle_error_ps | 1.11681 | 1.15528 |
| loop settled offset, start and probed lock point (ps) | −55.6, 47.1, −51.8 | −55.6, 47.1, −51.8 |
| loop count_errors | 0 | 0 |
| loop correction_pct | 34.9186 | 34.9189 |
| loop agreement_pct | 2.38299 | 2.38216 |
| lock settle_error_ps | 3.58682 | 3.59279 |
| lock count_errors | 0 | 0 |
| lock power_mw | 18.865 | 18.8654 |
| lock final_offset_ps | −58.2891 | −58.2907 |
| lock initial_offset_ps | −16.3496 | −16.3354 |
| lock divider_cycles | 119 | 119 |

The ten-cycle figures move by less than 0.001 percentage points, since only the settled offset that starts them moved. The lock bench's lock point (−66.6 ps) and first compared edge (50.3 ps late of it) are the same, and none of its 120 offsets moved by more than 0.022 ps.

The loop bench at the other two corners on commit a798b7b (the same code, `signoff sim signoff/gincolt.toml loop --corner ss_1v71_85c --out build/signoff/loop_ss` and `--corner ff_1v89_m40c`, run side by side with a load average of 2 to 4) used 23.3 and 29.7 minutes of processor time.

| Figure | ss_1v71_85c, CI run | ss_1v71_85c, a798b7b | ff_1v89_m40c, CI run | ff_1v89_m40c, a798b7b |
|---|---|---|---|---|
| settle_error_ps | 1.52591 | 1.51524 | 0.926675 | 0.942107 |
| settled offset, start and probed lock point (ps) | −75.3, 28.7, −69.5 | −75.3, 28.7, −69.5 | −49.2, 50.1, −49.2 | −49.2, 50.1, −49.2 |
| count_errors | 0 | 0 | 0 | 0 |
| correction_pct | 39.0517 | 39.0517 | 67.7895 | 67.7895 |
| agreement_pct | 11.0984 | 11.0984 | 3.05592 | 3.05592 |

The settle figure moves by 0.011 and 0.015 ps there, and the ten-cycle figures are the same to the last digit.

The machine was busier than in the CI run, so those seconds cannot be set against it. The steady run, with the same 18,730 time points in both, took 228 s against 161 s, and the lock bench's main run (132,570 time points against 132,564) 1685 s against 1307 s. Scaled by the steady run, the settle's 628 s (106,264 time points against 106,375) stands for about 440 s against 517 s. The count-based figures are the ones to carry over: three block runs fewer a corner, 14% off the settle and the probes, and two guide runs in place of three stepped operating points in the lock bench. Together that is about 1.9 minutes a corner of the loop bench and 0.5 minutes of the lock bench, about 6 core-minutes a CI run.

### Tried and not kept

| Change | Result | Kept |
|---|---|---|
| a sample's second static error run in the ngspice session of its first, the fb source moved by `alter @vfb[pwl]` without a reset | the second operating point starts from the first run's state and converges elsewhere within the tolerances, so each of the 6 samples at ss_1v71_85c that ran twice this way read another figure, by up to 0.028 ps (−17.1429 against −17.1153 ps at vctrl 1.25 V, sample 2) | no |
| the same with `reset` before the alter | equal bit for bit once the control block's `option reltol=1e-4` is given again after the reset, which otherwise reverts to the default (that run read −10.6858 ps). The mismatch is kept. A reset still expands (0.20 s) and parses (0.14 s) the netlist, against 0.9 to 1.3 s of loading, expansion and parsing for a new run, and only 10 of 144 samples run twice | no |
| each deck given only the subcircuits it instantiates, without vco_core, coil, cml_buffer and amp_detect | expansion took 0.41 to 0.49 s either way, since ngspice does not expand unused subcircuits | no |
| `itl1=1` and `itl1=20` on a sample deck | the same 9,225 iterations and the same waveform, so the direct attempt at the operating point costs nothing | no |
| `srcsteps=0` on the pump's pulse decks, so that the transient operating point starts at once | on the 48 samples at ss_1v71_85c, 6 runs found no operating point, and the other 42 read static errors up to 0.31 ps (mean 0.08 ps) from their earlier values, and the 48 took 19% less processor time, failed runs included | no |
| `save` of the written vectors alone in the divider's main deck | the same waveform in 93.0 s of processor time, against 87.6 s without it | no |

### What remains

No further saving of size was found that keeps every figure. The pump's samples, about 15 of its core-minutes, are one run each, and each run's time is set by its operating point and its transient (table above). The lock runs, the nominal static error runs and a sample's rare second run could join sessions as the window search did, for about 0.6 s a run, which is a few seconds a corner. A reset kept every run of this attempt bit for bit, so spice.Session may serve the benches whose runs spend far longer on expansion, such as the loop bench's (about 14 s a run), once their own figures have been compared. The divider's main run, the freq_counter's two runs, the sign flop's trim sweep and the vco's tuning runs are single long transients whose step, tolerance and length set their figures, and none of them simulates time that no figure reads, apart from a few nanoseconds at the end of each run.

## Attempt 5: the block measurements

The block measurements of benches/pll.py take most of the model bench and about a quarter of the loop bench's runs. Their heaviest decks are the pump's charge runs, the oscillator runs (vco_load, vco_curves, vco_pairs, sense and the two impulse sensitivity runs) and, at ff_1v89_m40c, the DTC detector's switching-point sweep. Four changes were kept, and each leaves every point that a figure is read from as it was.

| Deck | Change |
|---|---|
| amp_detect | The run stops once high has risen to 0.9 of VDD (`stop when`). Low falls near an amplitude of 0.2 V and high rises near 0.53 V, so the last third of the 1 us ramp read nothing. The points up to the stop are those of the whole run, bit for bit. |
| pump_charge | Each level's run ends 0.5 ns after its last charge window, at 44.5 ns instead of 46 ns. |
| pfd_window | The run ends 0.5 ns after the last reading of wide, at 155.5 ns instead of 162 ns. |
| ref_buffer_dc, divider_dc, dtc_dc | The sweep first runs over every tenth point of its grid (41 points) and then over the grid about the crossing (13 points), instead of all 401 points. At ff_1v89_m40c every point of the DTC detector's sweep needs dynamic gmin stepping, about 400 Newton iterations a point. |

The noise summaries now add the devices' densities in sorted order. Before, they were summed in the order of a Python set, which changes from run to run, so pump_pulsed_white and pump_pulsed_flicker could differ between two runs of the same tree by about 1e-14 of their value. That change came after the runs below (commit 0b6f7a0).

### Figures

`signoff sim signoff/gincolt.toml model --corner CORNER`, timed with `/usr/bin/time -v`, on the tree of commit cc03ab4 (before) and commit 144cde0 (after), with a load average of 6 to 9 on the 8 cores. At ff_1v89_m40c the two runs ran side by side, the earlier tree from a copy of commit cc03ab4 under build/scratch.

| Corner | Processor time before (s) | Processor time after (s) | Saved |
|---|---|---|---|
| tt_1v80_27c | 666.2 | 646.5 | 19.7 s, 3.0% |
| ff_1v89_m40c | 805.9 | 755.2 | 50.7 s, 6.3% |

| Deck | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| amp_detect, time points | 46,509 | 29,559 | 46,509 | 30,034 |
| amp_detect, s from deck to log | 27 | 16 | 24 | 15 |
| pump_charge, time points of the 20 runs | 32,012 | 31,412 | 33,275 | 32,675 |
| pump_charge, s | 142 | 140 | 257 | 264 |
| pfd_window, time points | 9,590 | 9,257 | 9,776 | 9,444 |
| pfd_window, s | 22 | 20 | 36 | 34 |
| dtc_dc, sweep points | 401 | 54 | 401 | 54 |
| dtc_dc, s | 4 | 2 | 47 | 9 |

The seconds of a deck are wall-clock time on a shared machine and scatter by about 10%, so pump_charge's 2% is lost in them. The count of time points is exact.

Every number in model_params.json was compared before and after. At tt_1v80_27c 1,708 of the 1,710 are equal bit for bit, and the other two are the summation-order difference described above (up to 1.3e-14 of their value). At ff_1v89_m40c all 1,724 are equal. The figures that signoff printed are the same at both corners, and the ff run at commit cc03ab4 matches the clean-clone CI run at 4781406 in every number apart from three in the last bit.

At ss_1v71_85c only the later tree was run (commit 0b6f7a0, 625.4 s of processor time). Its model_params.json equals that of the clean-clone CI run at 4781406 in all 1,710 numbers, and its amp_detect wrote 28,897 time points against 46,509, its charge runs 30,187 against 30,787 and its pfd_window 9,230 against 9,562.

The loop bench (`signoff sim signoff/gincolt.toml loop --corner tt_1v80_27c` at commit 0b6f7a0) was run up to its parameter set and then stopped, so its transistor decks were not run. Its model_params.json equals that of the clean-clone CI run at 4781406 in all 1,368 numbers. Its amp_detect wrote 29,559 time points against 46,509, its five charge runs 7,856 against 8,006 and its pfd_window 9,257 against 9,590, so it saves about 10 s a corner at typical. It runs no switching-point sweep.

### Tried and not kept

These were scratch runs on copies of the CI run's decks at 4781406, with signoff's own .spiceinit. Its ngbehavior=hsa matters here, because without it the DTC sweep at ff converges directly at every point.

| Change | Result | Kept |
|---|---|---|
| pump_charge: the settling cycle 4 ns earlier (2 ns after the operating point instead of 6 ns), on top of the shorter end | 29,805 time points for the 20 runs against 31,412 (5% fewer), but the gains moved by up to 0.43% (trim 0 at 0.85 V, 266.79 against 265.65 uA), the static error by 0.03 fs and the reset delay by less than 0.001 fs | no |
| pump_charge: `option gminsteps=10` for the operating points | 8,410 Newton iterations for the five levels of a trim against 28,172, but the operating point moves by up to 0.11 mV, which changes the step sequence as the line above does, so it was not carried into a charge run | no |
| pump_charge: `option noopiter` | 1.5% fewer iterations, operating points not the same | no |
| pfd_window: maximum step 50 ps, 100 ps instead of 20 ps | window 1037.0 ps and 1035.0 ps against 1038.0 ps | no |
| dtc_dc: `option noopiter` | the same sweep, 36.4 s against 48.7 s at ff, but 8.6 s against 4.2 s at tt and 8.3 s against 3.5 s at ss | no |
| dtc_dc: `option itl2=10` | the same sweep, 3% fewer iterations at ff | no |
| oscillator runs: KLU, or `save` of the vectors read | no faster, the time goes into the device loads | no |
| oscillator runs: `option gminsteps=10` or `noopiter` for the operating point | 1,340 and 371 iterations an operating point against about 474, of about 4,840 for a whole 13 ns run | no |

The pump's charge runs step by the truncation error at reltol 1e-4, and their step sequence changes wherever any time point changes. A shift of the run by 4 ns, or an operating point that differs at the level of the solver's tolerance, moves single gains by a few tenths of a percent, which is the scatter that attempt 1 accepted against a 5 ps fixed step (within 0.3%). Under the rule of this attempt nothing in those runs can change, except for what comes after their last reading.

### What remains

The oscillator runs (about 280 s a corner in the model bench) step at a fixed 10.75 ps or a hundredth of a period, and their time goes into the device loads at those points. Their settling spans can't be cut with a better start either, since part of the frequency's drift runs through the varactor bias with a lag of about 200 ns (vco_load), so every reading depends on its settle time. The pump's charge runs are held by their step control as described above. The remaining large decks of the model bench (dtc_staircase, dtc_pre_run, flop_centre and flop_ends) come from benches/dtc.py and benches/sign_flop.py. This attempt saved 19.7 s at tt_1v80_27c and 50.7 s at ff_1v89_m40c in the model bench (ss_1v71_85c has the same cuts as typical, but no earlier run under the same load to compare with), and should save about 10 s a corner in the loop bench, so a CI run gains about 2.5 core-minutes. That is far short of the 50 core-minutes by which CI misses its 180.

## Attempt 5: a lighter DTC netlist in the loop decks

The decks of the clean-clone run at 4781406 were copied into a scratch folder with their header.spice and cells.spice, and only the dtc subcircuit of cells.spice was swapped: the loop bench's step_align (73 ns, every block on transistors) and a 60 ns cut of its settle at tt_1v80_27c, and its dtc_staircase (80 codes) at tt_1v80_27c and ss_1v71_85c. The worktree was at cc03ab4, and `make build layout extract` wrote a build/layout/dtc.spice equal to the CI run's dtc subcircuit. Every run used one thread and signoff's own start-up file (the .spiceinit that signoff writes in build/signoff/gincolt/spice, given through SPICE_USERINIT_DIR). With it, the full netlist's staircase reproduced the CI run's dtc_staircase.dat bit for bit at both corners. Without it, the same deck read delays up to 0.26 ps apart. The file's `ngbehavior=hsa` also sets the expansion time. step_align stopped after 20 ps took 13.6 s of processor time without the file (12.2 s of expansion) and 3.5 s with it (1.7 s of expansion), so the 14 to 16 s of expansion in attempts 2 and 4 belong to runs outside signoff, and CI's own runs spend about 2 s on it.

### What the extracted block adds

The merged extraction has the schematic's 157 device instances and its 86 nets, because the merge makes each group of fingers one instance with m. It adds 544 capacitors (85 to vss, one for each other net, 76 to vdd and 383 between the other nets), and the schematic has none. The clear rail is one net in this capacitance-only extraction, and 28 of the couplings are under 0.01 fF. A capacitor's load is cheap beside a BSIM4 evaluation, so the block can only cost through the capacitors and the matrix entries of the couplings. The processor time of the whole step_align deck scatters too much on the shared machine to show that. The transient analysis of the extracted deck took 77.8 to 95.5 s in four runs, and two decks run side by side differed by 15% where their instruction counts differ by 1.5%. The cost was therefore counted in instructions (valgrind's callgrind) over the first 10 ns of step_align, together with ngspice's own counts.

| DTC netlist in step_align, first 10 ns | Instructions | Of them setup and operating point | Time points (rejected) | Newton iterations | Instructions an iteration in the transient |
|---|---|---|---|---|---|
| extracted | 58.00 G | 11.69 G | 1,011 (5) | 4,073 | 11.57 M |
| schematic | 57.52 G | 11.38 G | 1,016 (15) | 4,122 | 11.39 M |
| extracted, every coupling moved to ground | 57.12 G | 11.45 G | 1,011 (5) | 4,073 | 11.41 M |

The extracted block costs 1.6% more a Newton iteration than the schematic, of which the couplings make 1.4 points, and it needs 1.2% fewer iterations, so the 10 ns are 0.8% dearer in all. Over the whole deck, run two at a time, the extracted block took 84.6 s of processor time beside the schematic's 84.6 s (7,470 time points with 129 rejected and 30,158 iterations, against 7,505 with 200 and 30,546). In the settle deck, where the VCO is a phase model and the DTC holds a larger share of the devices, the extracted block is cheaper: the 60 ns cut took 81.7 G instructions for 2,950 time points (390 rejected, 12,827 iterations) against the schematic's 86.2 G for 3,086 (534 rejected, 14,072 iterations).

Only where the DTC stands alone do its capacitors weigh. The loop bench's staircase at tt_1v80_27c took 60.5 s of processor time with the extracted block (42,307 time points, 180,210 iterations) and 49.1 s with the schematic (45,747 and 199,355), so the extracted block costs about a third more an iteration there, which is past the scatter of these runs. The staircase and the pre-run take about 80 s a corner, which puts the extracted block's share of the loop bench near 0.75 core-minutes a CI run.

The extracted DTC therefore does not add 28% to the runs on transistors. That figure of attempt 4 came from two runs made one after the other on a machine with a load average of 9 to 12, which scatter by as much. Attempt 4 also ran the tree of 6c96cde, whose DTC has since changed, so the figure can't be checked on its own netlist.

### Lighter netlists and the staircase

Each candidate was made from the merged extraction by moving a coupling's capacitance to ground at both of its ends, so that every net keeps its total capacitance. On the staircase at tt_1v80_27c none of them held every code within 0.1 ps.

| Couplings moved to ground | Couplings kept | Largest difference from the full netlist (ps) | Mean difference (ps) | Processor time (s) | Time points (rejected) |
|---|---|---|---|---|---|
| none (the full netlist) | 459 | 0 | 0 | 60.5 | 42,307 (13,886) |
| those to vdd | 383 | 0.52 | −0.15 | 56.7 | 43,709 (14,418) |
| those to vdd, and every other under 0.3 fF | 185 | 1.28 | +0.68 | 51.5 | 43,950 (14,526) |
| all but those of the ramp, the plates and the upper plates | 95 | 52.6 | −50.5 | 54.6 | 46,526 (14,340) |
| all | 0 | 237.2 | +94.4 | 50.5 | 46,533 (14,619) |

The ramp's couplings to the plates lie in parallel with the MIM units, so grounding them loads the ramp in every code. Grounding the couplings that touch neither the ramp nor a plate, among them those between the driver's and the detector's own nodes, shortens every delay by about 50 ps. The move of the couplings to vdd leaves the circuit as it was, since vdd is an ideal source in every deck. It changes the charge that ngspice's truncation-error control weighs on each of those capacitors, though, so the deck takes other time steps and the delays move by up to 0.52 ps at tt_1v80_27c and 0.58 ps at ss_1v71_85c (mean −0.11 ps there). A change to the netlist that alters the staircase's time steps can therefore move its codes by more than 0.1 ps through the deck's own numerical scatter alone, and a change that leaves them alone saves nothing.

No lighter netlist was kept. The saving it could give in the transistor decks is bounded by the grounding of every coupling, 1.5% of step_align's instructions, and that netlist moves the staircase by 237 ps. signoff/gincolt.toml keeps build/layout/dtc.spice, so the loop bench was not run again. The scratch rule (a Python script of 60 lines) was not committed.

### Commands

| Run | Command, in the scratch folder of the copied decks |
|---|---|
| processor time and ngspice's counts | `SPICE_USERINIT_DIR=../init /usr/bin/time -f '%U %S %e' ngspice -b step_full.sp`, with `rusage all` at the end of the control block |
| instructions | the same under `valgrind --tool=callgrind`, the deck's tran stopped at 10 ns, and again at 20 ps for the setup and the operating point |
| staircase | the CI run's dtc_staircase.sp with the dtc subcircuit swapped, its delays read by dtc_measure.edge_delays as the bench reads them |

The time of the loop and lock benches' runs on transistors is set by their devices' evaluations (about three quarters of the analysis) and their iteration counts, as attempt 2 found, and not by the DTC's wiring.

## Attempt 5: the DTC staircase

The dtc bench of signoff/dtc.toml runs three decks a corner on the extracted block: the pre-run (14 codes on a 15 ns cycle), the staircase of 1,024 codes (10.255 us) and the N = 18.99 code sequence (110 codes). In the clean-clone run at 4781406 the staircase took 667 s at tt_1v80_27c, 620 s at ss_1v71_85c and 717 s at ff_1v89_m40c, the sequence 68 to 81 s and the pre-run 15 s. `signoff sim signoff/dtc.toml dtc --corner tt_1v80_27c` on the tree of cc03ab4 gave the same figures and the same delay for every code as that run, and took 896.6 s of processor time (user and system, signoff's extraction of the block included) and 921 s of wall time, with 516,696 accepted time points in the staircase.

### Where the time points go

A cut of the staircase deck at tt_1v80_27c to its first 61 codes (scratch, with the bench's settings and signoff's .spiceinit) reproduces the delays of the whole run to 0.1 fs. It takes 31,197 accepted and 10,552 rejected time points, 3.2 Newton iterations a point and 47.5 s of analysis, while expansion, parsing and the data file take about 1 s together. About 510 points fall in each 10 ns cycle, nine tenths of them after the events of the cycle.

| Time after the ref edge (ns) | Event | Points a cycle |
|---|---|---|
| 0 to 1.25 | ref rises, the plate clear is set | 102 |
| 1.75 to 3.0 | the next code reaches the ports, the bit and segment lines settle, in falls | 114 |
| 5.0 to 6.5 | ref falls, the clear is released | 111 |
| 7.25 to 8.0 | in rises | 66 |
| 9.25 to 10.0 | out rises | 61 |
| the other 5.2 ns | quiet, at the 100 ps maximum step | 58 |

### The scatter of the delays

The bench reproduces its figures exactly only because ngspice repeats the same sequence of steps. Any change that moves a time point moves the delays by far more than 0.02 ps. On the cut deck, `tran 10p` in place of `tran 1p`, which sets nothing but the first step, gave 31,186 points and moved the delays by up to 0.40 ps (0.10 ps rms). The scatter lies in the solution and not in the reading of the crossings, since crossings found by a cubic through the points about them differ by as much (0.33 ps). The table compares the cut's delays with those of a run at reltol 1e-5, a 10 ps maximum step and no bypass (90,848 points, 124.7 s).

| Run of the cut at tt_1v80_27c | Accepted points | Analysis (s) | Largest difference from the tight run (ps) | rms (ps) |
|---|---|---|---|---|
| the bench's settings | 31,197 | 47.5 | 0.41 | 0.15 |
| `tran 10p` | 31,186 | 42.6 | 0.44 | 0.17 |
| trtol=7 | 17,834 | 30.1 | 1.15 | 0.63 |
| a part from code 28, codes 30 to 60 | | | 0.18 | 0.09 |

The whole bench with `tran 10p` in each of its decks (scratch, a wrapper around benches/dtc.py at 15543cf) moved the delays by up to 0.43 ps at tt_1v80_27c and 0.53 ps at ss_1v71_85c, and its figures as the third and sixth columns of the table below show. At ss_1v71_85c inl_ps fell from 0.530 to 0.370 ps, because it is the largest deviation of one code, and sequence_difference_ps rose from 0.472 to 0.490 ps against its limit of 0.5 ps.

None of the places looked at can therefore save time within 0.02 ps. The tstep, the breakpoints of the code and divider sources and the first step after each, and the code lines' 1 kΩ and 10 fF either set the stimulus, which the line settling figure reads, or the sequence of steps. The saved vectors, the netlist expansion (0.4 s a deck) and one ngspice session for the three decks are worth about 1 s a deck together. trtol=7 saves 43% of the points and 37% of the analysis time but almost triples the error, so it was not tried further. No accuracy setting was changed.

### Staircase in parts

The staircase and the code sequence can now run as parts side by side (`python3 benches/dtc.py --chunks 4`, commit 15543cf, with `--parallel` to limit the parts run at a time). Each part starts two codes ahead of its own, so that its first code follows the same two codes as in the single run, and the parts are joined in the time of the single run. The supply power is weighted by the time over which each part measured it, and the cycle margins are read over each part's own cycles. The first part is a prefix of the single run and gives its delays exactly. The other parts carry the scatter above: their delays differ from the single run's by up to 0.34 ps (tt_1v80_27c), 0.54 ps (ss_1v71_85c) and 0.26 ps (ff_1v89_m40c), with 72, 90 and 45 fs rms, and only 59 to 72% of the codes agree within 0.02 ps. A lead of 8 codes gave no closer agreement than 2 on the cut deck.

The runs in parts were made with `signoff sim signoff/dtc.toml dtc --corner CORNER` with the bench's command set to `python3 benches/dtc.py --chunks 4 --parallel 2` in a tree that was not committed, so that no more than two simulations ran at once. The single runs at ss_1v71_85c and ff_1v89_m40c are those of the clean-clone run at 4781406, whose decks the tree of 15543cf writes unchanged (rusage aside), and whose times were taken on a machine running eight benches.

| Corner | Run | Processor (s) | Wall (s) | Accepted points of the staircase | Staircase runs (s) |
|---|---|---|---|---|---|
| tt_1v80_27c | single, cc03ab4 | 896.6 | 921 | 516,696 | 759 |
| tt_1v80_27c | four parts, two at a time, 15543cf | 908.0 | 489 | 521,052 | 196 to 198 each |
| ss_1v71_85c | single, clean-clone run at 4781406 | | 727 | 479,315 | 620 |
| ss_1v71_85c | four parts, two at a time, 15543cf | 836.6 | 486 | 483,338 | 187 to 213 each |
| ff_1v89_m40c | single, clean-clone run at 4781406 | | 894 | 566,041 | 717 |
| ff_1v89_m40c | four parts, two at a time, 15543cf | 984.8 | 629 | 570,719 | 218 to 302 each |

| Figure | tt single | tt parts | tt `tran 10p` | ss single | ss parts | ss `tran 10p` | ff single | ff parts |
|---|---|---|---|---|---|---|---|---|
| span_ps | 1079.68 | 1079.69 | 1079.28 | 1776.15 | 1776.32 | 1776.18 | 623.394 | 623.4 |
| step_max_ps | 1.46437 | 1.45858 | 1.48957 | 2.29851 | 2.29851 | 2.32369 | 0.883192 | 0.883192 |
| inl_ps | 0.549123 | 0.549056 | 0.554241 | 0.529599 | 0.43575 | 0.369658 | 0.777497 | 0.774688 |
| inl_fundamental_ps | 0.234992 | 0.235229 | 0.236687 | 0.0714818 | 0.0714744 | 0.0837206 | 0.345115 | 0.342758 |
| gain_ps_per_code | 1.05927 | 1.05927 | 1.05931 | 1.7574 | 1.7574 | 1.75728 | 0.609992 | 0.609994 |
| codes_used | 499 | 499 | 499 | 301 | 301 | 301 | 865 | 865 |
| codes_issued | 530 | 530 | 530 | 321 | 321 | 321 | 920 | 920 |
| delay_code0_ps | 2487.7 | 2487.7 | 2488.03 | 3319.38 | 3319.38 | 3319.52 | 1819.65 | 1819.65 |
| power_mw | 1.41703 | 1.41703 | 1.41703 | 1.40662 | 1.40663 | 1.40662 | 1.4369 | 1.43691 |
| line_settle_ns | 2.95386 | 2.95387 | 2.95386 | 3.07213 | 3.07213 | 3.07212 | 2.88009 | 2.88006 |
| release_ns | 5.43607 | 5.43614 | 5.43607 | 5.48676 | 5.48677 | 5.48676 | 5.39157 | 5.39158 |
| line_margin_ns | 2.48119 | 2.48114 | 2.48119 | 2.41417 | 2.41417 | 2.41417 | 2.51148 | 2.51151 |
| in_margin_ns | 1.47608 | 1.47608 | 1.47625 | 0.594163 | 0.594163 | 0.594057 | 2.18853 | 2.18855 |
| sequence_difference_ps | 0.396092 | 0.395606 | 0.368635 | 0.471801 | 0.499243 | 0.490021 | 0.230596 | 0.244467 |

At tt_1v80_27c the parts took 1.3% more processor time than the single run, for 0.8% more time points in the staircase and 7.5% more in the sequence (the two lead codes and the warm-up cycle of each part). Four parts at once, which was not run, would bring a corner's staircase to the time of its longest part, about 200 s on a quiet machine, and the bench to about 5 minutes against 12 to 15. The three corners of signoff/dtc.toml would then run twelve simulations on 8 cores, so `--parallel 3` fits the machine better.

### Kept

The single run stays the bench's default, so every figure and every delay is where it was, and signoff/dtc.toml is unchanged. `signoff sim signoff/dtc.toml dtc --corner tt_1v80_27c` on the tree of 08c816a gave the same figures and the same dtc_curve.csv as at cc03ab4, in 937.4 s of processor time and 936 s of wall time. Its staircase took 516,696 accepted and 178,502 rejected time points and 2,237,555 Newton iterations, the sequence 57,816, 19,227 and 247,500, and the pre-run 10,242, 3,260 and 43,132. The parts move the figures by no more than a change of the first step does, but by more than 0.02 ps: inl_ps at ss_1v71_85c by 0.094 ps and sequence_difference_ps there by 0.027 ps, to 0.499 ps against its limit of 0.5 ps. Both figures rest on the largest value over many codes, each known only to a few tenths of a picosecond, and the sequence row at ss_1v71_85c has less margin than that scatter. The bench's processor time is unchanged.

| steady and step in one ngspice session, the reference source altered between them after `reset` | Icarus refuses a second run in one process ("This VVP simulation has already run and can not be reused"), so no two d_cosim runs share a session, and the common part before the step edge can't be simulated once | no |
| guide runs only where the whole deck's operating point fails | at typical a stepped operating point takes about 14 s in each of the three runs on transistors, against 10 s for both guide runs, so the guide saves time at every corner | no |

The 14 s of netlist expansion that earlier notes give for a run on transistors holds only for plain ngspice. The step_align deck cut at 20 ps spent 12.7 s in "Subckt and Param expansion" without signoff's `.spiceinit` and 1.9 s with `ngbehavior=hsa`, where the whole guided run took 4.0 s. The fixed cost of a run on transistors in signoff's own runs is therefore about 4 s, and there is little left to save there.

The settle deck spends about 3.2 ms a time point, 70% of it in the device loads. Its blocks on transistors are the extracted DTC (141 devices and 544 coupling capacitances), the pump (93), the phase detector (89), the sign flop (77, now 20), the bias (52), the filter's switches (14) and the reference buffer (4). Apart from the sign flop, each of them acts on fb or vctrl, so nothing else in the deck is simulated needlessly.

### Remaining

Nothing reads early in the ten-cycle runs or the lock bench's runs either. The same stand-in would take 57 of the deck's about 990 devices out of them, perhaps 30 s a corner of the loop bench and 2 minutes of the lock bench, but those runs are to have every block on transistors, and the lock bench's power figure includes the flop's. The oscillator runs for the preset (two a corner in the loop bench and two in the lock bench) reach their operating point by source stepping, about 8 s of a 30 s run. A guide for them would have to come before the preset, at the estimate, and was not tried. The rest of the loop bench's time is in its settle, its ten-cycle runs and the block measurements of benches/pll_blocks.py, which hold their cycle counts and steps.

## The runs with the flow and the configurations side by side

From commit b3a8547 the Makefile runs signoff/dtc.toml beside signoff/gincolt.toml at a lower priority (nice 10, three cores), and the top configuration holds the logic's OpenROAD flow bench, which runs on three threads. The clean-clone CI run at b3a8547 passed every spec item but vco_gate_body_depleted (on signoff/pending) and failed only in its faults check, because the gain loop's sign fault was written against the gain loop before its decision was registered and no longer applied. It took 38.5 minutes on 8 cores and 254.8 minutes of processor time. The lock bench started 5.5 minutes into signoff's run and ended 36 minutes in, the flow took 13.0 minutes of wall time, and the DTC's configuration ended within the top one's time.

Of its processor time, about 23 minutes are the flow's and about 45 the DTC's staircase on the extracted block, neither of which the run at e36d96a (160 core-minutes) held. CI therefore stays past 180 core-minutes and 30 minutes, and ci_time stays on signoff/pending.

The pump's shared session of 3dcbffe was taken out again after review: it saved about 9 s of one pump run at each corner, well under a core-minute a CI run, at the cost of a pipe-mode ngspice driver of its own with its own time-out, beside the batch runner that every other bench uses. The window search runs its 14 decks one by one again, each with its fb delay in the deck, as at 2136a94, whose waveforms the session had matched bit for bit.

## The configurations on cores of their own, and slower machines

The CI run of the submission at commit 81d0c71 failed after 76 minutes: signoff/dtc.toml's dtc bench had not finished at any of its three corners within its 50-minute time-out, while the top configuration finished. At nice 10 the DTC's three staircases got only what the top configuration's runs, at nice 0 and as many as there were cores, left over. A lower priority only works while the top configuration leaves cores idle, so whether a starved run met its time-out depended on the machine.

A clean-clone run at commit 38d25df, with the two configurations on cores of their own (2 for the DTC's, 6 for the top one), was stopped after 57 minutes of signoff, because it could not end green on this machine:

- With six slots, the lock bench waits behind the vco, pump, model and loop benches and started 26 minutes into signoff's run (5.5 minutes at b3a8547 with eight).
- The whole-loop decks run far slower on this machine (an Intel Xeon at 2.0 GHz with 8 cores) than on that of the run at b3a8547. The lock bench's preset_0 deck took 66 s of analysis alone on an idle machine, against 32 s in that CI run with seven other runs beside it; the lock bench's main deck ran 100 ns (10 reference cycles) in 297 s alone, 29.7 s a cycle, against 10.8 s a cycle in that CI run, and about 60 s a cycle in this one. The loop bench's settle deck had run 17 minutes without ending, against 7.5 minutes at 787b35e. Smaller decks and Python slow down less: a sampled pump static error deck took 8.7 s against 6.4 s, and `python3 -m model.speed` gave 11,032 reference cycles a second against about 15,000.
- When the run was stopped, the loop benches were 39 minutes in and still in that settle deck, a minute before their 40-minute time-out, and the lock bench's main run had reached cycle 10 of 125 in 10 minutes, against a time-out of 45 minutes for the whole bench.

Since then the top configuration runs on all cores but one, so that its lock bench starts as soon as the pump's samples are done, beside the model and loop benches; the DTC's takes one core, two from eight cores up (on 8 cores that is 7 and 2, one run more than cores; on 4 cores 3 and 1). Both configurations set patience = 3, which multiplies every bench's time-out by three: the time-outs are there to end a run that hangs, and were set from the times on the faster machine. The run lengths stay as they were, in reference cycles and time steps.

On this machine the CI run is still longer than 120 minutes can hold with certainty: the lock bench alone needs about 80 minutes of one core (its probes about 19, its main run about 62), and the other benches add around it something like twice the 255 processor-minutes of b3a8547 (an estimate from the slowdowns above; no whole run has ended on this machine).

The clean-clone CI run at commit 3c245e2 on this machine (8 cores, 7 slots for the top configuration and 2 for the DTC's, patience = 3) was green: signoff/gincolt.toml SIGNOFF OPEN with 76 of 77 items (vco_gate_body_depleted, on signoff/pending) and 3 of 3 faults caught, signoff/dtc.toml SIGNOFF PASS. It took 110.9 minutes and 623.0 minutes of processor time; pytest took 3.0 minutes and the set-up, builds and extraction about 6. The lock bench started 13 minutes into signoff's run and took 80.2 minutes (its main run about 30 s a cycle beside other runs and 20 s alone), the loop bench 64.9, 61.7 and 72.0 minutes at tt, ss and ff, the model bench 28.6, 27.8 and 32.5, the flow 29.2, the pump's 144 sampled runs 38.7 in all, and the DTC's configuration ended about 67 minutes into the run. Three of these passed their old time-outs (lock 45, loop 40, model 16 minutes). The lock bench read a settled error of 3.592 ps and 18.865 mW, as at b3a8547 (3.59 ps, 18.9 mW).

## The run with the static phase bench

The static_phase bench adds 144 sampled runs of the pump with fb from the extracted DTC and 12 runs at the pump codes that the trim rule picks, each of four reference cycles and a second run where a sample's zero falls beyond its pair. Its runs queue behind the locked rows' benches and fill the slots that the lock bench leaves.

Two clean-clone CI runs on an AMD EPYC machine of 8 cores (7 slots for the top configuration and 2 for the DTC's, patience = 3) were green, with signoff/gincolt.toml SIGNOFF OPEN (76 of 81 items, the five misses on signoff/pending) and 3 of 3 faults caught, and signoff/dtc.toml SIGNOFF PASS. The run at 9f9b0fd took 64.2 minutes and 362.1 minutes of processor time. The run at 0e57226, which changed only the out_of_reach entry of one row, took 79.4 minutes and 484.7 minutes of processor time on the same machine with the same benches, which shows how far the sharing of the host moves these figures. In the run at 0e57226 the benches' own times add up to 499.5 core-minutes:

| Bench | tt_1v80_27c (min) | ss_1v71_85c (min) | ff_1v89_m40c (min) | Sum (min) |
|---|---|---|---|---|
| loop | 45.3 | 44.2 | 51.3 | 140.7 |
| static_phase, 48 sampled runs and the picked codes a corner | 28.0 | 31.6 | 23.8 | 83.4 |
| dtc (signoff/dtc.toml) | 20.7 | 19.3 | 26.1 | 66.1 |
| lock | 61.2 | | | 61.2 |
| model | 14.7 | 14.4 | 17.0 | 46.0 |
| pump, nominal and 48 sampled runs a corner | 11.6 | 13.9 | 14.0 | 39.5 |
| flow (no corner) | 19.4 | | | 19.4 |
| vco | 6.0 | 5.3 | 6.5 | 17.8 |
| divider | 2.6 | 2.3 | 2.8 | 7.7 |
| freq_counter | 1.4 | 1.2 | 3.6 | 6.2 |
| logic (no corner) | 5.7 | | | 5.7 |
| sign_flop | 1.8 | 1.8 | 1.9 | 5.6 |

The lock bench read a settled error of 3.592 ps and 18.865 mW, as at 3c245e2. Both runs stay past 180 core-minutes and 30 minutes, and ci_time stays on signoff/pending.

## The run with the static phase error on the DTC deck

At 8e03822 the pump bench's 144 sampled runs take fb from the extracted DTC (the static_phase bench's deck), and the static_phase bench keeps only its 12 runs at the picked pump codes. One clean-clone CI run on the same AMD EPYC machine of 8 cores was green, with signoff/gincolt.toml SIGNOFF OPEN (79 of 80 items, the miss on signoff/pending) and 3 of 3 faults caught, and signoff/dtc.toml SIGNOFF PASS. It took 70.2 minutes and 347.8 minutes of processor time (/usr/bin/time -v). For its first 32 minutes the machine also ran a loop bench at ff_1v89_m40c and the lock bench outside CI. The table gives each bench's runs, from the times of its run folders' first and last files.

| Bench | tt_1v80_27c (min) | ss_1v71_85c (min) | ff_1v89_m40c (min) | Sum (min) |
|---|---|---|---|---|
| loop | 32.2 | 30.9 | 36.2 | 99.3 |
| pump, nominal and 48 sampled runs a corner on the DTC deck | 27.9 | 34.4 | 33.1 | 95.3 |
| dtc (signoff/dtc.toml) | 22.4 | 21.3 | 18.7 | 62.4 |
| lock | 44.7 | | | 44.7 |
| model | 13.6 | 14.0 | 16.2 | 43.8 |
| vco | 6.5 | 5.2 | 7.2 | 18.9 |
| flow (no corner) | 14.6 | | | 14.6 |
| divider | 2.8 | 2.6 | 3.2 | 8.6 |
| sign_flop | 2.1 | 1.8 | 2.1 | 6.0 |
| freq_counter | 1.5 | 1.4 | 2.8 | 5.7 |
| logic (no corner) | 4.3 | | | 4.3 |
| static_phase, the picked codes | 1.7 | 0.8 | 1.4 | 3.9 |

The lock bench read a settled error of 4.548 ps and 18.837 mW. The run stays past 180 core-minutes and 30 minutes, and ci_time stays on signoff/pending.

