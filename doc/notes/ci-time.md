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

## Next

The row stays on signoff/pending. What is left to try: fewer runs at a time in CI, so that the loop and lock benches run nearer their time on a quiet machine (on two cores, two runs at a time); the loop bench's block measurements down to what its ten-cycle model comparison uses (3.9 minutes a corner now); and the lock bench's alignment (3.2 minutes).
