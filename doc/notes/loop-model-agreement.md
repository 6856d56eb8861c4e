# Loop: transistors slower than the model on a phase step

## Failure

In the ten-cycle runs the transistor loop follows a 50 ps reference step more slowly than the edge-by-edge model does. The transistor figures below are from benches/loop_bench.py on the schematic (the runs steady and step). The model's are from model/loop.py's plant_step_response with the gain words and bands of those runs, on block parameters that the model bench measured on a later set of blocks (its new pump and pfd), so the agreement figures are estimates until both run in the same tree.

| Corner | Band | Transistor correction | Model correction | agreement_pct (estimate) |
|---|---|---|---|---|
| tt_1v80_27c | 4 | 30.4% | 36.8% | 17.4% |
| ss_1v71_85c | 6 | 28.5% | 36.1% | 21.0% |
| ff_1v89_m40c | 1 | 45.0% | 61.9% | 27.3% |

The transistor displacement trails the model's from the first edge after the step (0.28 ps against 0.56 ps at typical), so the difference is in the loop's fast gain rather than in its integral path.

The clean-clone CI run at commit cceb70f (schematic, parameters measured in the same run) gave 45.2% at ss_1v71_85c and 8.9% at ff_1v89_m40c, with transistor corrections of 19.9% and 67.4% against the model's 36.2% and 61.9%. tt_1v80_27c was not measured.

## Cause

The model put the pump's charge on the filter's C2 alone and moved the VCO by its static gain. The VCO's varactor slices hang on vctrl, each in series with its 0.88 pF coupling capacitor to the tank, and add about 2 pF to C2's 8.5 pF at typical. Their gates are biased through 93 kOhm from the tap string, so a step of vctrl first moves each varactor by part of the step and the full tuning gain builds up over about 100 ns, which is ten reference cycles. Both lower the loop's gain over the ten cycles. The model now carries both, as measured by the model bench (doc/notes/model-vco-load.md).

Two further causes were found in the saved runs of the CI run at commit cceb70f. The first lies in the transistor runs and the second in the model's tuning curve.

At ss_1v71_85c the transistor runs step_align, steady and step did not start at the preset. Their operating point failed gmin and source stepping, and the transient operating point that ngspice fell back on left vctrl at 0.255 V instead of the 0.7507 V of the deck's .ic line (the logs list vctrl at 0.255078 V). The oscillator then ran at 1.808 GHz, 29 MHz below the channel and below the control window, and fb moved from -290 ps to +1443 ps across the run. The displacement at ss therefore belongs to an unlocked loop outside the window and cannot be compared with the model at the lock point. The run settle, whose operating point converged, started at 0.7507 V. At ff_1v89_m40c gmin stepping failed as well, but vctrl started at its preset of 1.0133 V.

At ff_1v89_m40c the transistor loop's gain at the lock point is above the model's. A scratch transient of the vco level at band 1, 1.0133 V and tail code 0, with a 20 mV step of vctrl while the tank oscillates, settled at 100.8 MHz/V, while the model's tuning curve was straight between its points at 0.85 and 1.075 V with 89.1 MHz/V. The same run gave a fast share of 0.890 and a lag of 73.7 ns, against 0.852 and 77.3 ns from the model bench's ac run with the tank at rest. The model bench now takes the bands in use at nine points (attempt 3).

## Attempts

Attempts 2 and 3 are offline recomputations against the transistor runs of the CI run at commit cceb70f, on the schematic. The model's displacement was computed again with benches/loop_bench.py's model_displacement on that run's saved parameters (model_params.json), the same band, pump trim, gain word, fraction and step edge, and the figures are against that run's step_displacement.csv. Attempt 2 adds the VCO's load and lag, measured by the model bench's ac run (benches/pll_blocks.py vco_load) on the same run's netlist and corner header at the model's lock point of N = 18.37. Attempt 3 also replaces the tuning curve of the band in use by one of nine points across the window, taken by the model bench's oscillator runs on the same netlist, where the saved curve has five.

| Corner | Attempt | vco_load | vco_load_slow | vco_fast_share | vco_lag | Model correction | agreement_pct |
|---|---|---|---|---|---|---|---|
| ss_1v71_85c | 1 | | | | | 36.2% | 45.2% |
| ss_1v71_85c | 2 | 1.964 pF | 0.160 pF | 0.875 | 138.6 ns | 30.0% | 33.7% |
| ss_1v71_85c | 3 | 1.964 pF | 0.160 pF | 0.875 | 138.6 ns | 28.4% | 30.1% |
| ff_1v89_m40c | 1 | | | | | 61.9% | 8.9% |
| ff_1v89_m40c | 2 | 1.692 pF | 0.203 pF | 0.845 | 77.8 ns | 53.9% | 24.9% |
| ff_1v89_m40c | 3 | 1.692 pF | 0.203 pF | 0.845 | 77.8 ns | 59.7% | 12.9% |

The load and lag bring the model 6 points of correction closer to the transistors at ss, where the transistor run is not valid (see above), and take it 8 points further from them at ff. At ff the five-point curve is straight from 0.85 to 1.075 V at 89.1 MHz/V, while the nine-point curve gives 100.5 MHz/V from 0.9625 to 1.075 V, which holds the lock point. Oscillator runs at 20 mV steps about 1.0133 V on the same netlist give 98.0 MHz/V below it and 102.1 MHz/V above it. With the nine-point curve and no load, the model gives 5.5% at ff and 42.3% at ss.

## The slow corner, started at its preset

With the operating-point guide (doc/notes/loop-bench-operating-point.md) the ten-cycle runs at ss_1v71_85c start at their preset. `signoff sim signoff/gincolt.toml loop --corner ss_1v71_85c` (working tree on commit cf15e9d, schematic) gave a transistor correction of 38.8% against the model's 31.2%, agreement 24.4%; the transistor displacement lies 8 to 26% above the model's at every compared edge.

Analysis, from scratch runs on that bench run's decks and parameters:

- The steady and step decks, run again with the pump's output current saved, give a change of pump charge per change of fb offset of 357 to 404 uA over the ten cycles, while the model takes the DC currents of trim 1, 316.9 uA up and 323.4 uA down. The tuning gain seen in the same runs, change of tank frequency over change of vctrl over the next cycle, is 63 to 66 MHz/V, the model's 72.8 MHz/V at the lock point times its fast share of 0.875 (63.7 MHz/V). So the gap lies in the pump's charge, not in the VCO.
- The model bench's static-error deck (pump at trim 1 with its filter), run at ten offsets from -150 to +120 ps, gives a charge per offset of 305 to 325 uA about zero offset with vctrl at 0.85 V, where the model bench runs it, and 342 to 386 uA with vctrl at the loop's 0.751 V. The pump's DC currents change by less than 1% over 0.60 to 1.00 V, so the pump's charge in a pulse of about 250 ps depends on vctrl where its DC current does not.
- The model's pump currents scaled by 1.1, 1.17 and 1.2 give agreement 13.9%, 7.8% and 5.7% at ss. At tt_1v80_27c and ff_1v89_m40c (transistor runs of the clean-clone CI run at commit 157a766) the two-offset slope of the model bench's own static-error runs is 1.174 and 1.160 times the mean DC current, and the model's currents scaled by 1.17 give agreement 2.4% and 1.7% there.

So the model's pump relation should take its gain from the pump's transient charge at the lock's control voltage rather than from DC currents.

## Attempt 4: the pump's charge gain

The model now takes the pump's charge per ps of offset in place of its DC current, as a table over five control voltages for each trim, interpolated at the lock voltage (doc/notes/model-bench-measurements.md). C1 and C2 in that measurement are the corner's own, the hold path is the switch at the corner, the VCO's load, share and lag come from a control step with the tank running (doc/notes/model-vco-load.md), and the linear loop carries the delay of the fb edge. The loop bench measures the charge gain at the nominal trim, which its decks use, in the same run as the ten cycles on transistors, and compares on its own parameters.

| Corner | Charge gain of trim 01 at the lock voltage | DC current | vco_fast_share, vco_lag | Transistor correction | Model correction | agreement_pct | Run |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 441.3 uA at 0.733 V | 393.3 uA | 0.934, 200.7 ns | 35.3% | 36.2% | 2.7% | loop bench, commit ba40bd8, /work/runs/modelloop/loop_tt_2 |
| ss_1v71_85c | 371.6 uA at 0.751 V | 320.1 uA | 0.933, 188.0 ns | 38.8% | 37.1% | 5.0% | loop bench, commit ba40bd8, /work/runs/modelloop/loop_ss_2 |
| ff_1v89_m40c | 559.7 uA at 1.013 V | 493.2 uA | 0.884, 76.6 ns | 70.8% | 70.9% | 2.0% | loop bench, commit ba40bd8, /work/runs/modelloop/loop_ff_2 |

Each run is `signoff sim signoff/gincolt.toml loop --corner C`, the model against the schematic. The charge gain is 1.12 to 1.16 times the DC current at the lock voltage, and with it the model follows the transistors within 5% at every corner, against 12.7%, 24.4% and 12.3% before.

A first run at ss_1v71_85c took the VCO's share and lag from a single run with the step, where the tank's own settling read a share of 1.000 and a lag of 50 ns (loop bench, commit 1756732, /work/runs/modelloop/loop_ss_1). It gave a transistor correction of 38.8% against the model's 38.9% and agreement 1.75%. The runs in the table take them from the difference of a run with the step and one without.

## Status

Met at every corner with attempt 4 (2.7%, 5.0% and 2.0% against 20%), and taken off signoff/pending. The same charge gain takes the model's bandwidth past 1.3 MHz at typical and fast (doc/notes/model-bandwidth-range.md).
