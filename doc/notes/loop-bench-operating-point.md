# Loop bench: the transistor runs stalled at typical

## Failure

At tt_1v80_27c the loop bench never finished its first run with every block on transistors (step_align, five reference cycles). The run had used over 14 minutes of one core in a `signoff sim` at commit 280f08f, and in the clean-clone CI run at commit cceb70f the bench passed its 40-minute time-out there, so settle, lock_count, lock_correction and model_agreement had no value at typical. The same run took about 2.4 minutes at ss_1v71_85c and ff_1v89_m40c.

## Cause

The deck of that CI run, run by hand with ngspice alone, finished in about 2 minutes. Run again with the `.spiceinit` that signoff gives its benches (SPICE_USERINIT_DIR, which sets `ngbehavior=hsa` among others), it hung. Its log shows why: dynamic and true gmin stepping failed, source stepping failed too, and ngspice fell back to a transient operating point, which it had not left after several minutes. Without signoff's `.spiceinit`, source stepping had converged.

The operating point is hard because the frequency counter was held clear (fc_clear high, fc_gate low) in these runs, while its first stage still sees pout. The lock bench, whose counter counts as it does in lock, reaches its operating point by source stepping at typical with the same blocks. At ss_1v71_85c the loop bench's runs also needed the transient operating point, which ended there, so the hazard was at every corner and only stalled at one.

## Fix

The runs on transistors now leave the counter counting (fc_gate high, fc_clear low), as in lock and in the lock bench. The counter's count is no figure of the loop bench, and it stays below 200 in a run, far from its 12 bits. The step_align deck of the CI run with the counter counting reached its operating point by source stepping under signoff's `.spiceinit` and finished in 94 s of one core.

The settle run keeps the counter's stand-in (freq_counter_stand_in, its loads only), since its divider stand-in has no prescaler.
