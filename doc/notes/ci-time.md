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
| steady and step in one ngspice session, the reference source altered between them after `reset` | Icarus refuses a second run in one process ("This VVP simulation has already run and can not be reused"), so no two d_cosim runs share a session, and the common part before the step edge can't be simulated once | no |
| guide runs only where the whole deck's operating point fails | at typical a stepped operating point takes about 14 s in each of the three runs on transistors, against 10 s for both guide runs, so the guide saves time at every corner | no |

The 14 s of netlist expansion that earlier notes give for a run on transistors holds only for plain ngspice. The step_align deck cut at 20 ps spent 12.7 s in "Subckt and Param expansion" without signoff's `.spiceinit` and 1.9 s with `ngbehavior=hsa`, where the whole guided run took 4.0 s. The fixed cost of a run on transistors in signoff's own runs is therefore about 4 s, and there is little left to save there.

The settle deck spends about 3.2 ms a time point, 70% of it in the device loads. Its blocks on transistors are the extracted DTC (141 devices and 544 coupling capacitances), the pump (93), the phase detector (89), the sign flop (77, now 20), the bias (52), the filter's switches (14) and the reference buffer (4). Apart from the sign flop, each of them acts on fb or vctrl, so nothing else in the deck is simulated needlessly.

### Remaining

Nothing reads early in the ten-cycle runs or the lock bench's runs either. The same stand-in would take 57 of the deck's about 990 devices out of them, perhaps 30 s a corner of the loop bench and 2 minutes of the lock bench, but those runs are to have every block on transistors, and the lock bench's power figure includes the flop's. The oscillator runs for the preset (two a corner in the loop bench and two in the lock bench) reach their operating point by source stepping, about 8 s of a 30 s run. A guide for them would have to come before the preset, at the estimate, and was not tried. The rest of the loop bench's time is in its settle, its ten-cycle runs and the block measurements of benches/pll_blocks.py, which hold their cycle counts and steps.
