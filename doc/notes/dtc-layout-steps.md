# DTC layout: steps on the extracted netlist

## Design

layout/dtc.tcl places the kit's generators in Magic: 1023 units of 1x1 um cap_mim_m3_1 in columns of eight, one column pitch over the whole array, the groups side by side in code order with a dummy column at the far end, and the 2 pF base capacitor at the right. Each group's switch is one nfet cell whose fingers alternate between the group's code or segment line and clear, with a drain column for each unit between a code finger and a clear finger, so every unit has the schematic's ad = 0.0693 um² and pd = 0.75 um on its plate. The logic row and an m3 track channel sit below the array. signoff extracts the GDS (make extract), and scripts/merge_devices.py merges the 2,137 fingers and 1,032 units of that netlist into 122 instances for the benches.

`signoff run signoff/dtc.toml --only drc,lvs,pex` at commit 13adeaa: no DRC errors in Magic's full rules or the kit's KLayout deck, LVS match (122 devices, 15 ports), dtc.area_um2 = 62,016 and dtc.wiring_fF = 3,374.6.

## Failure

On the extracted netlist the dtc bench misses dtc_step at ss_1v71_85c. The same bench meets every row on the schematic (doc/notes/dtc-slow-step.md).

| Run (signoff sim signoff/dtc.toml dtc, extracted) | Corner | Span | Largest step | Median step | INL | Sequence difference |
|---|---|---|---|---|---|---|
| commit 8594567, no shields | ss_1v71_85c | 1886 ps | 3.24 ps | | | |
| commit 13adeaa, vss shields | ss_1v71_85c | 1777.8 ps | 2.58 ps | 1.72 ps | 1.14 ps | 0.63 ps |
| commit 13adeaa, vss shields | tt_1v80_27c | 1078.4 ps | 1.65 ps | | 0.84 ps | 0.43 ps |
| commit 13adeaa, vss shields | ff_1v89_m40c | 624.2 ps | 0.97 ps | | 0.77 ps | 0.41 ps |

The extraction adds about 0.7 pF to the ramp and the off plates and 7 to 13 fF to each detector net, so the delay at code 0 grows from 2.19 to 3.32 ns at ss, and the supply power from 0.97 to 1.41 mW.

## Cause

The largest steps sit at the segment boundaries (383 to 384, 895 to 896, 639 to 640), at 1.46 to 1.50 times the median step. There 127 binary units are weighed against one segment of 128. The groups of 1, 2 and 4 units sit in columns of that many rows, and their plate strips and straps are not cut down in proportion, so each of their units carries more plate parasitic than a segment's unit. Without the shields every plate also coupled to the next group's plate strip.

A second group of large steps, codes 976 to 1012 at ss, comes from the bench. On the extracted block their out edges come about 5.1 ns after in, later than the 3.8 ns of the schematic, and so reach the next code's change at 1.5 ns into the following cycle.

## Attempts

1. vss shields in m3 between all unit columns, at a 4.6 um column pitch (commit 13adeaa). The largest step at ss fell from 3.24 to 2.58 ps, and the span at ff from 681 to 624 ps.
2. In raised 0.7 ns earlier in the bench, so that the top codes' out edges end before the next code moves (scratch, `signoff sim signoff/dtc.toml dtc` on commit 9aa1227 with IN_TIME = 5.9 ns). The late top codes were gone, but in then rose only 0.9 ns after the clear's release, and the fast corner's curve bowed: INL 1.68 ps and fundamental 0.95 ps against 1.5 and 0.6, span 608.5 ps. At ss the largest step was 2.53 ps, at 127 to 128. Not kept.

3. The code moved from 1.5 to 2.5 ns into the cycle, after the slowest out edge of the drawn block, with in's timing kept (commit 0636a3f). A first clean-clone CI run at commit 96bdaa4 had shown the cost of the late edges beyond this bench: the model bench's staircase at ss read the top codes during the next code's change, its fitted curve left 1.73 ps rms, and its cold starts at N = 18.37 never settled within 5 ps. Short runs of the extracted block on that run's netlists (codes 0 to 2, 126 to 129, 500 and 976 to 1023) read the top codes at ss up to 20 ps earlier than before, and every code at ff and the lower codes at ss within 0.3 ps of the old timing. The same CI run also stopped the lock and loop benches, whose oscillator preset deck still wired the DTC without ref.

4. The columns of the groups of 1, 2 and 4 units filled to eight rows with dummy units (commit 5aeb8de). Each dummy is a single cell above the group's own units. Its top plate is on the column's ramp strip, and its bottom plate joins an m4 strip that runs up to the ramp strap, as in the dummy column, so both plates are on the ramp. The 17 dummies carry no code weight, and LVS and scripts/merge_devices.py drop them as shorted. The short groups' units now sit in full columns as a segment's do, but their neighbours in the column are on the ramp, so part of the end fringe that went to vss now goes to the ramp. The per-unit plate wiring from build/layout/dtc.spice (every capacitor on a plate net divided by its units, in aF) before (commit 6c96cde) and after is given below. The wiring to clear, the code lines and the neighbouring plates did not change.

   | Plate | Units | To vss before | To vss after | To ramp before | To ramp after | Total before | Total after |
   |---|---|---|---|---|---|---|---|
   | plate0 | 1 | 1060 | 947 | 419 | 582 | 1705 | 1754 |
   | plate1 | 2 | 903 | 846 | 430 | 518 | 1543 | 1573 |
   | plate2 | 4 | 831 | 802 | 430 | 474 | 1452 | 1468 |
   | plate3 | 8 | 792 | 792 | 439 | 441 | 1416 | 1417 |
   | plate6 | 64 | 789 | 789 | 439 | 439 | 1390 | 1390 |
   | upper1 | 128 | 789 | 789 | 439 | 439 | 1387 | 1387 |

   Extra wiring to vss makes a unit light and extra wiring to the ramp makes it heavy. Each group's weight was read from the staircase as the mean step where its bit turns on with all lower bits off, less the weights of the lower groups. Before the change plate0, plate1 and plate2 were each about 0.1 ps light as a group (0.114, 0.097 and 0.093 ps), and the 127 binary units together 0.70 ps light against a segment. After it the same three groups are 0.016, 0.048 and 0.061 ps heavy, and the binary units 0.28 ps light, nearly all of it in plate3 to plate6.

   `signoff sim signoff/dtc.toml dtc --corner CORNER`, extracted:

   | Commit | Corner | Span | Largest step | Median step | INL | Fundamental | Power |
   |---|---|---|---|---|---|---|---|
   | 6c96cde | ss_1v71_85c | 1758.4 ps | 2.79 ps (767 to 768) | 1.69 ps | 1.08 ps | 0.26 ps | 1.425 mW |
   | 5aeb8de | ss_1v71_85c | 1758.9 ps | 2.33 ps (157 to 158) | 1.73 ps | 0.96 ps | 0.26 ps | 1.426 mW |
   | 5aeb8de | tt_1v80_27c | 1078.2 ps | 1.56 ps (292 to 293) | 1.07 ps | 0.65 ps | 0.31 ps | 1.415 mW |
   | 5aeb8de | ff_1v89_m40c | 624.1 ps | 0.93 ps (409 to 410) | 0.62 ps | 0.71 ps | 0.38 ps | 1.412 mW |

   At ss the seven segment boundaries (127 to 128 and so on up to 895 to 896) went from 2.50, 2.69, 2.59, 2.29, 2.58, 2.79 and 2.22 ps to 2.30, 2.15, 2.01, 1.77, 2.30, 1.89 and 1.83 ps. The delay at code 0 rose from 3317.4 to 3321.3 ps, because the dummies' bottom plates load the ramp. `signoff run signoff/dtc.toml --only drc,lvs,pex` at commit 5aeb8de passed: no DRC errors, LVS match, dtc.area_um2 = 62,016 and dtc.wiring_fF = 3,380.9. tests/faults/dtc_segment_open.patch still applies (11 lines lower), and with it `signoff run signoff/dtc.toml --only lvs` fails as it must.

   Note that the largest steps at ss now fall on codes that move no group boundary (157 to 158 at 2.33 ps, 81 to 82 at 2.32 ps). Adjacent steps there scatter with a standard deviation of 0.16 ps at ss and 0.13 ps at tt, which is the size of the bench's own 0.1 ps delay error at its 100 ps time step, so the 0.17 ps left against the limit is about one such scatter. A quick run of 39 codes on the same netlists (three codes at each boundary, scratch) read the boundaries up to 0.3 ps away from the staircase.

5. The short groups' plate strips cut down, tried on commit 6c96cde by extraction alone. The script already ends each strip at its group's top row and sizes each strap by the unit count, so only the 1.6 um stub from the strap up to the column is shared by fewer units than in a segment. With the stubs of plate0, plate1 and plate2 narrowed from 0.52 to 0.32 um, plate0's plate wiring fell by 17 aF and plate1's by 2 aF a unit, against an excess of about 320 aF on plate0. The excess sits at the ends of the short columns, which only the dummies of attempt 4 reach, so the change was neither committed nor simulated.

## Bench time

In the clean-clone CI run at commit 0636a3f the dtc bench at ff_1v89_m40c ran out of its 12 minutes: the staircase alone took 11.1 minutes on the fully loaded machine (9.6 minutes for the whole bench beside two other runs), so the code sequence after it was stopped and the corner gave no figure. Both configurations now give the bench 20 minutes. Its cost against the 180 core-minutes of CI is on signoff/pending (ci_time).

## The loop at ss

With the extracted DTC in the loop, the loop bench at ss_1v71_85c gives a settle error of 25.3 ps against 5 ps and a model agreement of 35.7% against 20% (clean-clone CI runs at commits 0636a3f and ed4da51), while tt and ff still meet both. The extracted block's delay at ss is 1.1 ns longer than the schematic's, so the first suspect is the loop bench's timing around the fb edge at ss. It is not analysed yet, and both rows stand on signoff/pending.

## Next

The unit parasitic of the small binary groups must match a segment's: their plate strips and straps cut to their unit count, or the small groups drawn as parts of full columns with dummy units. The bench's in edge should then follow the delay of its own code, as in lock, where in rises one delay ahead of the reference edge. The row stays on signoff/pending (dtc:spec:dtc_step and gincolt:spec:dtc_step).

## Lock timing on the drawn block

The dtc bench now fires in as in lock. A pre-run of 14 codes on a 15 ns cycle, in fired 8 ns after ref, gives the stage delays, a coarse curve and the clear's release. Every code that the coder can issue at the corner (up to the top code that a gain word trained at 1.82 GHz, raised by 2%, gives) then fires one delay of its own code ahead of fb at 9.96 ns. Every higher code fires the same way while that leaves 0.5 ns after the pre-run's release, and 0.5 ns after the release beyond (at first every higher code fired 0.5 ns after the release, which put a seam of about 2 ps into the step at the top issued code, doc/notes/dtc-cycle-budget.md). Ref falls 5.2 ns after it rises at the port, and the code bits end their edges by 2.0 ns. The margins are read over the issued codes of the staircase, each cycle from its own ref edge.

The bench is written for the new block's switch-gate nets (bit0 to bit6, seg1 to seg7, clear), so on today's netlist it stops before its staircase: `signoff sim signoff/dtc.toml dtc --corner ss_1v71_85c --samples 0` at commit 1cc5650 ends with "the dtc has no net xdtc.bit0, ..., xdtc.seg4". The figures below come from a scratch copy of the bench in which bits 0 to 6 and segment 4 are today's code ports and the other segments keep their names, run through a scratch copy of signoff/dtc.toml on the merged extracted netlist (build/layout/dtc.spice, `make build layout extract`). The run at ss was at commit cfd6a4e. The runs at tt and ff were at commit 860aae8, whose line settling stopped at in instead of at the clear's fall, and their margins were read again from their own waveforms with the function of commit cfd6a4e, which gave the same values.

| Figure | Row | ss_1v71_85c | tt_1v80_27c | ff_1v89_m40c |
|---|---|---|---|---|
| Slope of the pre-run (ps a code) | | 1.750 | 1.059 | 0.610 |
| Codes issued | | 0 to 320 | 0 to 528 | 0 to 918 |
| span_ps | min 600 | 1745.7 | 1080.8 | 623.8 |
| step_max_ps | max 2.5 | 71.8 (320 to 321) | 1.60 | 1.01 |
| inl_ps | max 1.5 | 5.81 | 0.44 | 0.67 |
| inl_fundamental_ps | max 0.6 | 4.84 | 0.15 | 0.37 |
| gain_ps_per_code | 0.515 to 3.51 | 1.870 | 1.062 | 0.611 |
| power_mw | max 1.5 | 1.41 | 1.42 | 1.43 |
| sequence_difference_ps | max 0.5 | 1.72 | 0.42 | 0.18 |
| line_settle_ns | max 3.5 | 7.20 (seg2) | 6.87 (seg3) | 6.70 (seg6) |
| release_ns | max 5.55 | 6.69 | 6.37 | 6.12 |
| line_margin_ns | min 0.5 | -0.52 | -0.50 | -0.59 |
| in_margin_ns | min 0.5 | -0.59 | 0.56 | 1.48 |
| Bench time (s) | | 497 | 781 | 678 |

At ss the issued codes fire from 6.10 to 6.66 ns, before the release at 6.69 ns, so every one of them starts its ramp with the off plates still grounded. Their delays run 30 to 75 ps longer than in the pre-run, and the slope over the codes that N = 18.99 uses is 1.870 ps a code, against 1.750 from codes fired after the release. The seam between the two timings is the 71.8 ps step from code 320 to 321. Over the issued codes alone the largest step is 2.96 ps (127 to 128), and above them 2.63 ps (767 to 768). The segment lines behind the three-high NOR and its minimum inverter settle latest. At ss, seg1 and seg2 come within 35 mV of their rails at 7.2 ns, after the release.

The clear's own edges couple into every code line. At tt the lines that do not switch (seg5 to seg7) move by up to 53 mV as the clear falls and again as it is set after the ref edge. The settling of a line is therefore judged up to the start of the clear's fall (its 90% crossing). If a line is still outside the band there, the bench takes the time at which it first enters the band afterwards.

The bench times are wall-clock times with other simulations on the machine, and the staircase takes most of them. The top configuration no longer has a dtc bench, so the full staircase is simulated once per corner in all, not twice.

The model's curve takes the same timing. A scratch call of the model bench's DTC measurement at ss on the merged netlist (commit d69472e, 80 codes with the top issued code among them) fits codes 0 to 320 with 1.42 ps rms left, and the fitted curve is not monotonic there. Above code 320 it keeps the shape of the whole staircase, joined at code 320 (606.3 ps, then 606.8 ps at 321).

### Merged against raw extraction

`signoff sim` with `-D dtc_netlist=build/extracted/dtc.spice` gives the raw extraction to the bench (3,170 devices in the run folder's cells.spice, against 122 when merged), so the variable works there. The bench cannot finish on the raw netlist. Its pre-run took 575 s there against 15 s on the merged netlist. A scratch run of 21 codes after that pre-run passed the bench's 20 minutes and was stopped by signoff. A whole bench would take several hours. The pre-runs at ss, at commit 1cc5650's bench, agree as follows:

| ss_1v71_85c, pre-run | Merged | Raw |
|---|---|---|
| Delay of code 0 | 3301.47 ps | 3301.52 ps |
| Delay of code 1023 | 5079.05 ps | 5079.10 ps |
| Largest difference over the 14 codes | | 0.27 ps |
| Clear's release after ref | 6.6872 ns | 6.6875 ns |
| Slope, top issued code | 1.7495 ps, 320 | 1.7497 ps, 320 |

The full bench has not been compared on the two netlists.

### On the new block

With the clear released from ref, a buffer on every code line and the short columns filled with dummies, the same bench meets every row at every corner (`signoff sim signoff/dtc.toml dtc --corner C` at commit a3fe0f4, extracted). At ss the largest step is 2.30 ps, the sequence difference 0.47 ps, the release 5.487 ns and the margin to the earliest in 0.59 ns. doc/notes/dtc-cycle-budget.md has every figure.
