# gincolt_ctrl: the gain word's start and the coarse walk

## Design

The gain word G starts at 18000 after reset and after every mode write (GAIN_START in rtl/gincolt_ctrl.sv, the reset word of rtl/gincolt_gain_loop.sv and of OVERRIDE_GAIN in rtl/gincolt_ctrl_regs.sv). That lies below the word of every channel at every corner, so training raises the codes from below. The lowest word in use is at ss, 18,854 at N = 18.998 (64·Tvco/LSB with the LSB fitted over the codes in use, 1.77 ps), and the start leaves 4.7% below it for a longer LSB, up to 1.86 ps. The drawn block's LSB at ss is shorter (1778 ps over 1023 codes, doc/notes/dtc-layout-steps.md), which only widens that margin. At G = 18000 the largest code is 281, which spans 502 ps at ss against a VCO period of 526 to 550 ps.

From a low start the walk at ff is long, up to about 55,400 at N = 18.2. Above the fine step the step of the gain loop is therefore scaled by G/16384 once G is past 16384, so that shift s gives 2^(s - 17) of G. A load starts at shift 8 (G/512) rather than at the top, and doubling after three windows in one direction may take it to shift 10 (G/128). At shift 8 or more, a window whose net is under an eighth of its decisions halves the step, as a reversal does. The offset loop, the fine step and everything below it, the hold rules, the training at F = 63488 with scaling by the ratio of N, the saturation report and the coder are unchanged. gincolt_ctrl grows from 4515 to 4868 cells (yosys ctrl-synth-check on the typical library).

## Failure

With G starting at 34409 (537 codes a VCO period at the top of the residue), every fractional cold start at ss issued codes of 526 to 536 before training ended, 937 to 955 ps on the ss curve, close to twice the VCO period, so in rose before the plate clear was safely released (finding X3 of the design review, in its section on the drawn DTC in the loop).

## Attempts

Each attempt was judged on cold starts of gincolt_ctrl around the plant, run as the model bench runs its lock_time row (model.figures.lock_cases: N = 18.2, 18.37, 18.998 and 19.0, seeds 1 and 2, plant noise on, 4000 cycles, through model.cosim.run), on tests/cases/model_params_{tt,ss,ff}.json. These sets were measured by the model bench on the schematic netlist at commit c5bd9b4. The runs came from a scratch script in the run folder, with the blocks not measured again, and are schematic figures. Where more seeds are named, the same cases were run with seeds 3 to 8.

1. G from 18000 with the scaled step from the top (shift 10, G/128). Every lock time held (ss worst 26.43 us, ff 24.15 us), but at ss G swung up to 21,017 at N = 18.998, 11% above the training fraction's word, and codes reached 314. Right after state 8 the offset was still 10 to 40 ps off, so early read the same for long runs, and with a 32-cycle residue G moved 16 steps up and 16 down within each window. A net of zero per window does not stop that swing.
2. Starting at shift 8 (G/512). Seeds 1 and 2 issued codes of 307 at most at ss, with lock times of 26.11, 23.94 and 25.43 us at worst at tt, ss and ff. Seeds 3 to 8 at ss found codes of 311 and 314 at N = 18.2. Near the word, three random windows in one direction had doubled the step back to shift 10, which carried G to 20,233, 2.8% above its word.
3. As 2, with a window whose net is under a quarter of its decisions halving any step above the fine one. At ss, N = 18.998 with seed 2 reached the fine step with G 1.2% low. The 2.56 us fine stage did not recover it, and the held channel never settled within 5 ps. The same rule limited to shift 8 and above gave the same miss.
4. As 2 with a maximum of shift 9. At ff, N = 18.998 with seed 1 ended 0.9% high and never settled within 5 ps.
5. As 2, with the net under an eighth of the decisions halving a step at shift 8 or more. This was kept.
6. On top of 5, three windows in one direction doubled the step from shift 8 up only when each window's net was at least half its decisions. The largest code did not change (296 at N = 18.998, seed 1), so this was not kept.
7. As 5 with a load starting at shift 7 (G/1024). At ss the largest code at N = 18.998 fell to 294 over seeds 1 to 8, but at N = 18.2 it rose to 313 (558.9 ps), since the slower approach let the step double near the word. Not kept.

## Figures

Lock time and the final gain word, before (commit 6c96cde) and after (commit a9ffffa). The reference word is 64·Tvco/LSB with the LSB fitted over the codes in use (model.figures.best_gain_word). At N = 19.0 the modulator is off and the code stays at 0, so G keeps its start.

| Corner | N | Seed | Lock time before (us) | Lock time after (us) | G before | G after | Reference word |
|---|---|---|---|---|---|---|---|
| tt | 18.2 | 1 | 18.68 | 17.79 | 32069 | 32068 | 32037 |
| tt | 18.2 | 2 | 16.27 | 17.52 | 32065 | 32058 | 32037 |
| tt | 18.37 | 1 | 18.19 | 18.76 | 31726 | 31725 | 31739 |
| tt | 18.37 | 2 | 16.46 | 18.84 | 31727 | 31723 | 31739 |
| tt | 18.998 | 1 | 24.19 | 26.11 | 30681 | 30670 | 30683 |
| tt | 18.998 | 2 | 24.01 | 25.40 | 30709 | 30743 | 30683 |
| tt | 19.0 | 1 | 13.14 | 13.14 | 34409 | 18000 | |
| tt | 19.0 | 2 | 13.30 | 13.30 | 34409 | 18000 | |
| ss | 18.2 | 1 | 17.17 | 15.27 | 19693 | 19687 | 19684 |
| ss | 18.2 | 2 | 15.60 | 15.17 | 19690 | 19677 | 19684 |
| ss | 18.37 | 1 | 16.00 | 15.60 | 19503 | 19508 | 19501 |
| ss | 18.37 | 2 | 15.94 | 17.11 | 19505 | 19504 | 19501 |
| ss | 18.998 | 1 | 24.11 | 23.18 | 18928 | 18886 | 18854 |
| ss | 18.998 | 2 | 25.84 | 23.94 | 18820 | 18864 | 18854 |
| ss | 19.0 | 1 | 13.95 | 13.95 | 34409 | 18000 | |
| ss | 19.0 | 2 | 13.92 | 13.92 | 34409 | 18000 | |
| ff | 18.2 | 1 | 19.12 | 20.29 | 55399 | 55402 | 55367 |
| ff | 18.2 | 2 | 19.52 | 20.10 | 55380 | 55404 | 55367 |
| ff | 18.37 | 1 | 16.76 | 18.06 | 54887 | 54880 | 54851 |
| ff | 18.37 | 2 | 16.92 | 18.38 | 54849 | 54883 | 54851 |
| ff | 18.998 | 1 | 27.04 | 23.51 | 53171 | 52933 | 53026 |
| ff | 18.998 | 2 | 24.12 | 25.38 | 52740 | 53121 | 53026 |
| ff | 19.0 | 1 | 13.78 | 13.78 | 34409 | 18000 | |
| ff | 19.0 | 2 | 13.78 | 13.78 | 34409 | 18000 | |

The worst lock times move from 24.19, 25.84 and 27.04 us to 26.11, 23.94 and 25.38 us at tt, ss and ff. Every run after the change, the extra seeds included, ended locked with no calibration failure, and the code equalled acc·G/2^22 on every edge.

The largest code issued at ss before state 11, over seeds 1 to 8 after the change and seeds 1 and 2 before it. Spans are read from the ss curve (delay of the code less that of code 0). N = 18.998 trains at F = 63488, where a VCO period is 527.2 ps.

| N | Largest code before | Largest code after | Its span after | VCO period at N | Highest G during training after |
|---|---|---|---|---|---|
| 18.2 | 536 | 308 | 550.1 ps | 549.5 ps | 19,840 |
| 18.37 | 534 | 304 | 543.1 ps | 544.4 ps | 19,758 |
| 18.998 | 526 | 296 | 528.7 ps | 526.4 ps | 19,875 |

Two of the 24 ss runs still issue one code slightly beyond a VCO period, by 0.6 ps (N = 18.2, seed 5) and 1.5 ps (N = 18.998 at its training fraction, seed 1, 1.5 ps past the 527.2 ps period there). The DTC's cycle budget takes its earliest in from a code that spans one period at N = 18.2 (549.5 ps). The code at N = 18.998 stays 21 ps inside that span, and the one at N = 18.2 passes it by 0.6 ps, so the budget is met within 1 ps but not with margin. G overshoots its word by up to 0.8% at N = 18.2 and 1.3% at N = 18.37. At the training fraction it still swings by up to 5.3% while the offset loop runs at its coarse steps, and those swings only stay within a period because their peaks seldom meet the top of the residue. Removing that swing, for example by moving G once a window by the window's net, is not done.

The model's spur cases (model.figures.spur_cases at N = 18.99, after the trim and after the 1% drift of the DTC's gain, through model.figures.spur_dbc, on the same sets, scratch runs) give the following, against -42 dBc and -45 dBc for the stretch.

| Corner | Spur after trim, before | Spur after trim, after | After the drift, before | After the drift, after |
|---|---|---|---|---|
| tt | -53.47 dBc | -54.03 dBc | -53.81 dBc | -53.90 dBc |
| ss | -57.64 dBc | -57.39 dBc | -58.11 dBc | -58.01 dBc |
| ff | -51.70 dBc | -51.45 dBc | -51.57 dBc | -51.78 dBc |

## Checks

- `python3 benches/logic.py` after `make build` passed 149 of 149 (148 cases and the reset test) at commit 532982b, whose logic is that of a9ffffa, in 322 s of co-simulation. Its slowest cold starts are 26.35 us (tt, N = 18.993) and 26.12 us (tt, N = 18.998).
- `python3 -m pytest -q tests/test_rtl.py tests/test_logic.py tests/test_ctrl.py tests/test_model_*.py` passed 169 tests at a9ffffa. The new unit test gain_loop_coarse_step checks the scaled step at G = 10000, 30000 and 60000, a fine load at 60000, and the halving on a faint window. It fails with the halving removed, and with the scale one bit off.
- `make -f mk/rtl.mk ctrl-synth-check` (yosys with read_slang, check -assert) passed at a9ffffa.
- The co-simulation now records the code on every edge (model/cosim_bench.py), which gives the figures of the second table.

Not run: the model bench through signoff at any corner, so the model's rows other than lock time and spur were not computed again with the new start. None of these figures is on the extracted DTC.

## The drawn DTC's curves

The clean-clone CI run at commit 14abc10 (`bash .ci/run`) ran the model bench on the drawn DTC's lock-timed curve. At ff_1v89_m40c the cold start at N = 18.998 with seed 2 settled at 32.36 us, past 30 us, so the bench exited with an error and every model row at ff went unjudged. The same cold starts, run on the parameter set that this bench wrote (its model_params.json, scratch copy), reproduce it: seeds 2 and 3 settle at 32.36 and 37.64 us, with G left 1.0% and 0.7% under its trained word 55,222 after training, while seeds 1 and 4 lock at 25.1 and 24.4 us. The gain loop of commit 6c96cde (start 34409, top step from the start) locks all four seeds in 23.2 to 26.3 us on that set. The drawn DTC's LSB at ff (0.610 ps against the schematic's 0.638 ps) puts the word further up, and the walk from shift 8 reached it with the step already halved.

8. As 5 without the halving on a small net. Seeds 2 and 3 gave the same late lock, so that rule was not the cause. Not kept.
9. As 5 with a load starting at shift 10 (G/128), the top. This was kept. On the drawn DTC's sets of the CI run above (model_params.json of the model bench at each corner), the eight lock cases give 13.1 to 23.4 us at tt, 13.8 to 23.5 us at ss and 13.9 to 23.8 us at ff, and at ff N = 18.998 with seeds 1 to 4 locks in 23.4 to 24.8 us. At ss the largest code before training ends, over seeds 1 to 8, is 319 at N = 18.2 (2.5 codes, about 4 ps, past one VCO period), 317 at N = 18.37 and 304 at N = 18.998. The DTC's bench checks its cycle budget over codes 0 to 320 at ss, so every code that training issues there lies inside it. `python3 benches/logic.py` passes on this logic (see Checks).

With the load at shift 10, `python3 benches/logic.py` failed two of its 149 cases, hold_threshold_ff_600_manual_low and _high: on a slow residue, whose edge decisions step four times as far, the step scaled by G was 3% of G at ff, and G ran to its end from a manual load 3% off. The step on a slow residue is therefore not scaled with G (the unit step at shift 10 is 128 units, four times that on an edge decision, as before the change). The logic bench then passes all 149 cases, the lock cases above are unchanged (no lock channel trains on a slow residue), and the spur cases at N = 18.99 on the CI run's sets give -55.45 and -55.73 dBc at tt, -66.80 and -68.51 dBc at ss and -53.35 and -53.22 dBc at ff, after the trim and after the 1% drift (scratch runs).
