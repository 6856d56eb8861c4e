# Loop bench: the transistor runs stalled at typical

## Failure

At tt_1v80_27c the loop bench never finished its first run with every block on transistors (step_align, five reference cycles). The run had used over 14 minutes of one core in a `signoff sim` at commit 280f08f, and in the clean-clone CI run at commit cceb70f the bench passed its 40-minute time-out there, so settle, lock_count, lock_correction and model_agreement had no value at typical. The same run took about 2.4 minutes at ss_1v71_85c and ff_1v89_m40c.

## Cause

The deck of that CI run, run by hand with ngspice alone, finished in about 2 minutes. Run again with the `.spiceinit` that signoff gives its benches (SPICE_USERINIT_DIR, which sets `ngbehavior=hsa` among others), it hung. Its log shows why: dynamic and true gmin stepping failed, source stepping failed too, and ngspice fell back to a transient operating point, which it had not left after several minutes. Without signoff's `.spiceinit`, source stepping had converged.

The operating point is hard because the frequency counter was held clear (fc_clear high, fc_gate low) in these runs, while its first stage still sees pout. The lock bench, whose counter counts as it does in lock, reaches its operating point by source stepping at typical with the same blocks. At ss_1v71_85c the loop bench's runs also needed the transient operating point, which ended there, so the hazard was at every corner and only stalled at one.

## Fix

The runs on transistors now leave the counter counting (fc_gate high, fc_clear low), as in lock and in the lock bench. The counter's count is no figure of the loop bench, and it stays below 200 in a run, far from its 12 bits. The step_align deck of the CI run with the counter counting reached its operating point by source stepping under signoff's `.spiceinit` and finished in 94 s of one core.

The settle run keeps the counter's stand-in (freq_counter_stand_in, its loads only), since its divider stand-in has no prescaler.

## The slow corner

At ss_1v71_85c the runs on transistors still fall back to the transient operating point with the counter counting, and that fallback drops every `.ic`. In the clean-clone CI run at commit cceb70f the ten-cycle runs there started with vctrl at 0.255 V instead of its preset 0.7507 V, 29 MHz below the channel, so fb drifted by 1.7 ns over the run and the figures of those runs did not describe a loop started in lock. Every loop run now checks vctrl at its first reference edge and fails when it lies more than 10 mV from its preset (check_preset in gincolt/loop.py), so such a run stops the bench instead of giving figures.

Attempts on the step_align deck of ss_1v71_85c, each run with signoff's `.spiceinit`:

| Attempt | Operating point |
|---|---|
| counter counting (as now) | gmin and source stepping fail, transient operating point, .ic lost |
| vctrl preset by a transmission gate instead of .ic | transient operating point stalls (over 5 minutes) |
| the same with `optran 0 0 0 10p 3n 0` and a kick current into the tank | ends, but C1 is not preset, so vctrl falls from 0.71 to 0.02 V in 70 ns |
| `option rshunt=1e12`, or `itl1=1000 itl2=500`, or `gminsteps=100 srcsteps=100`, or `gmin=3e-11` | stepping fails, transient operating point |
| no `.ic` on the tank, with a kick current instead | stepping fails, transient operating point |
| `tran ... uic` with .ic on vctrl, C1 and the tank | runs, but the bias is off for 60 ns and the tank dies after its kick |
| en low at the operating point, high from 0.1 ns | source stepping converges; the bias takes about 40 ns to start and the tank's swing is still growing at the first compared edge (70 ns) |

Operating points alone (`op`, which ignores `.ic`) converged with the bias block disabled and failed with every other single block removed, so the beta multiplier's two states are part of the difficulty, but the transient's operating point with its `.ic` behaves differently. The phase-domain settle deck, whose operating point also fell back at ff_1v89_m40c, now holds vctrl by a transmission gate that opens at 0.4 ns and starts its phase integral with the transient, which made that deck start at its preset (checked on the align_coarse deck of ff_1v89_m40c).

Until the eighth attempt the loop bench at ss_1v71_85c printed its settle figure, from the phase-domain deck, and stopped before the ten-cycle runs, whose step_align run started with vctrl at 0.2551 V against its preset 0.7513 V (`signoff sim signoff/gincolt.toml loop --corner ss_1v71_85c` at commit 435245c).

### Cause at the slow corner

`op` runs of the step_align deck of ss_1v71_85c with the analog level cut into parts (each removed block's floating nodes to ground through `option rshunt=1e12`, with signoff's `.spiceinit`) show where the operating point is lost. Bias with the VCO converges at once, and so does bias with the reference buffer, phase detector, pump and filter. Adding the divider makes gmin stepping fail, and source stepping then still converges; with the whole level source stepping fails too. At DC the tank's coil shorts tank_p to tank_n, so the divider's first stage sees no differential input and its latches sit at a balanced point with more than one solution nearby. The two halves of the level, each on its own, converge in 1 to 10 s; together they do not. A `.nodeset` of the bias block alone, or of the divider and counter alone, taken from those runs, did not help, and nor did a `.nodeset` of every node from the typical corner's operating point.

### Fix (attempt 8)

Before its runs on transistors, the loop bench now finds the operating point of each half of the analog level on its own: bias, VCO, divider, DTC, sign flop and counter in one, bias, reference buffer, phase detector, pump and filter in the other, each with vctrl held at its preset by a source (GUIDE_HALVES and LoopSetup.operating_point_guide in gincolt/loop.py). About 520 node voltages inside the level from those two `op` runs go into the decks on transistors as `.nodeset`, beside the `.ic` on vctrl and the tank. With them the whole deck's operating point converges at once, with no stepping and no fallback, so its `.ic` holds.

Scratch runs of the product code on the step_align decks of each corner (the decks of the clean-clone CI run at commit 157a766 for tt_1v80_27c and ff_1v89_m40c, of the bench run at commit 435245c for ss_1v71_85c, with signoff's `.spiceinit`):

| Corner | Two halves' `op` runs | step_align run | vctrl at the first reference edge (20 ns) |
|---|---|---|---|
| ss_1v71_85c | 14 s | 72 s | 0.7530 V against the preset 0.7513 V |
| tt_1v80_27c | 15 s | 74 s | 0.7319 V, the same to 0.1 mV as without the guide |
| ff_1v89_m40c | 26 s | 114 s | 1.0056 V, the same to 0.1 mV as without the guide |

At tt_1v80_27c and ff_1v89_m40c the deck had reached its operating point by stepping before, and its vctrl waveform over the first 20 ns is the same with the guide, so the guide picks the same operating point there. Every loop run still checks its start (check_preset).

The loop bench with the guide, `signoff sim signoff/gincolt.toml loop --corner ss_1v71_85c --out build/signoff/loop_ss2` on the schematic (the working tree of this fix, on commit cf15e9d), took 20.5 minutes of one core, about 7 minutes more than when it stopped after its settle run. Its ten-cycle runs started at their preset and gave settle 1.30 ps, count_errors 0, correction 38.8% and agreement 24.4% against the 20% of the row (doc/notes/loop-model-agreement.md). The clean-clone CI run at commit 8ecae44 (`bash .ci/run` with an empty HOME and a copy of shared/ beside the clone) gave the same figures at ss_1v71_85c, and at tt_1v80_27c and ff_1v89_m40c the same loop figures as the run at commit 157a766 (settle 1.45 and 1.25 ps, count 0, correction 35.3% and 70.8%, agreement 12.7% and 12.3%), so the guide changed nothing where the operating point had converged before.
