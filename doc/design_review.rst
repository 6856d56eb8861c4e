Design review
=============

The plan was reviewed before any design work and again after each part was built, each time by reviewers who had only the specification, the limits, the plan and, from the third review on, the built design's figures. The first review found R1 to R8, the second S1 to S6, the third T1 to T5, the review of the second part U1 to U9 and V1 to V5, and the review of the drawn DTC in the loop W1 to W5 and X1 to X4, and the review of the locked loop Y1 onward. Every finding below was worked through with concrete numbers, and the plan was changed where it held. No limit was eased. A finding is covered when the test or run in its row exists and runs in CI; the rest stand on signoff/pending under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 18.99 the residue is a 1 MHz sawtooth at the loop crossover. A 3 ps INL fundamental gives -35 dBc and a 0.4% gain residue -48 dBc, so the spur budget was 8 to 15 dB short.
     - serious
     - Total edge-error fundamental of 0.75 ps (DTC INL 0.6 ps, gain residue 0.2 ps). The DTC bow must stay within 1.5 ps, with thermometer-coded upper bits and a current-limited driver. A piecewise-linear correction in the coder is the remedy if the drawn DTC misses.
     - The dtc bench prints inl_ps and inl_fundamental_ps at every corner (rows dtc_inl and dtc_inl_fundamental). The model bench's fractional_spur row runs on the DTC curve that it measures at each corner on the extracted DTC (S6).
   * - R2
     - The amplitude law and the start-up factor are per half circuit, so Rp is 154 Ohm at typical and 133 Ohm at ss. At C1/C2 = 0.5 and 1.5 mA a side the loop gain is 1.3 to 1.7 before any tank load.
     - serious
     - C1/C2 = 1 and 3 to 4 mA a side, with the saturation of M1 checked at ff where Q is 14.9.
     - The vco bench prints startup_gain with every tank load at every corner (row vco_startup_gain, 2 or more) beside startup_factor_error_pct.
   * - R3
     - The MIM bank step grows 11.5% at ss while the varactor swing shrinks, so 25% overlap at typical fell to 13 to 16%.
     - serious
     - Eight bands of 58 MHz on 37.5 MHz steps, 35% overlap at typical and about 25% at ss, spanning 1.70 to 2.02 GHz.
     - band_overlap at every corner, and at the four crossings of the ranges (doc/crossings.rst).
   * - R4
     - A 128-cycle count of div_out is 14.4 MHz a count, so targets 13 and 28 MHz above a band centre read alike and the wrong band rails the control voltage.
     - serious
     - freq_counter on the prescaler output (1.6 MHz a count) and a search that keeps every count and picks the nearest band.
     - The logic bench's band_edge cases put the target just either side of every band edge on the tt, ss and ff parameter sets and check the chosen band.
   * - R5
     - A pump fed from the beta multiplier gives Icp·R1 from 0.78 to 1.19, so the loop gain spans 0.63 to 1.43 against a 0.69 to 1.33 window.
     - serious
     - The pump reference is VDD·k/Rref with Rref matched to R1, and a 2-bit pump trim is set from the VCO gain measured at vlo and vhi.
     - The bias bench holds Icp·R1 against VDD·k·R1/Rref at every corner (row bias_pump_current_r1). The model bench prints bandwidth_mhz and phase_margin_deg at N = 18.2, 18.37, 18.6, 18.99 and 19.0 at every corner, with the pump trim that gincolt_ctrl chose in a cold start of its own (rows bandwidth and phase_margin).
   * - R6
     - Ten transistor cycles correct 19 ps of a 50 ps step, while a preset frequency error moves the fb edge by up to 85 ps, so the run measures the preset.
     - serious
     - The ten cycles run twice from the same preset with the same fixed step, with and without the step, and the figures come from the difference.
     - The loop bench runs the ten transistor cycles twice from the same preset with the same fixed step, with and without a 50 ps reference step, and takes its figures from the difference (rows lock_correction and model_agreement at every corner).
   * - R7
     - Above N = 18.998 the loop follows the residue ramp, and the sign-sign LMS drives G to its end.
     - serious
     - The gain loop holds for slow residues and such channels are trained first at another fraction. S3 and S4 change the threshold and the training fraction.
     - The logic bench's slow_residue cases: a cold start at N = 18.999 on the ff set and N = 18.9945 with a 10% starting gain error, where G must settle and never reach an end.
   * - R8
     - With the wrong band and a railed control voltage 1 MHz short, the 128-cycle count differs by 0.07 and reports lock.
     - serious
     - Loss of lock also watches the phase, not the count alone. S5 replaces the sign-run test with a phase window.
     - The logic bench's unreachable_curve cases: a VCO curve that cannot reach the target with the control voltage railed must report loss of lock and restart band search.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At N = 18.6 band search expects 64N = 1190 counts, but with the loop closed every divider cycle holds exactly P = 9 prescaler pulses whatever the modulus, so a locked loop counts 128 x 9 = 1152 and lock is never declared.
     - serious
     - The closed-loop target is 1152 at every N, and 64N applies only while S is held at 0. The logic bench counts prescaler pulses with the modulus in use.
     - The logic bench's closed_count case at N = 18.6, whose plant counts prescaler pulses at the modulus in use.
   * - S2
     - Three binary steps over eight bands test only seven bands, so one end band can never be chosen, and at ff or ss one range edge cannot lock.
     - serious
     - A fourth count of the unmeasured end band when the search ends beside it (1.6 us, inside the margin), and the lock-time model at N = 18.2 and 19.0 at every corner.
     - The logic bench's end_band cases on every set, and the model bench's lock_time at N = 18.2 and 19.0 at every corner (row lock_time).
   * - S3
     - At N = 18.998 the channel trains at F = 32768 (1.850 GHz), which lies outside the band chosen for 1.8998 GHz, so the gain trains on an unlocked loop.
     - serious
     - Held channels train at a nearby fraction in the same band, for example F = 63488 (1.8969 GHz, a residue period of 0.32 us), then move to the target F.
     - gincolt_ctrl trains channels near N = 19 at the fraction 2048 away in the same band. The logic bench's cold starts at N = 18.998 and 18.999 on every set, and the model bench's lock_time at N = 18.998 at every corner.
   * - S4
     - At N = 18.9945 (a residue period of 1.82 us) the loop high-passes the residue and the correlation with sign(acc - 32768) turns negative, so G runs to its end.
     - serious
     - The hold threshold rises from 328 to 1311 (a residue period of 0.5 us), with held channels trained as in S3.
     - Superseded by T2: the hold threshold is 600. The logic bench's slow_residue case at N = 18.9945 with a 10% starting gain error.
   * - S5
     - At N = 18.993 with a gain the LMS cannot reach, the residue gives runs of about 71 equal sign decisions, so a locked loop reports loss of lock, and at 18.99 the sign-change rule blocks lock.
     - serious
     - Lock and loss of lock use a phase window (for example the fb to ref offset below 1 ns for 128 cycles) beside the count. The calibration-failure case runs at N = 18.99 and 18.993.
     - Lock and loss of lock use the count and the pfd's window output wide, never sign runs. The logic bench's unreachable_gain cases at N = 18.37, 18.99 and 18.993 must stay locked, keep band search idle and report calibration failed.
   * - S6
     - The fractional spur row would be computed on the schematic DTC, so a 4 ps routing bow (about -39.5 dBc) would pass unseen.
     - serious
     - The model command extracts the DTC layout in its own run and uses that netlist for the code-to-delay curve at each corner, and the spur row fails without it.
     - Built, with the layout key in place of an extraction of the project's own. The dtc [[cell]] of signoff/gincolt.toml names the drawn block (layout/dtc.tcl, built by make layout), signoff extracts it, and every bench that lists the dtc, the model bench's spur run included, simulates that netlist through $SIGNOFF_NETLIST. scripts/merge_devices.py only merges its parallel fingers and units into m= instances, with their junction areas and perimeters summed and every parasitic capacitor kept, and signoff matches the merged netlist against the schematic (signoff/dtc.toml).

Third review
------------

The revised plan went to one more review with the requirements, the plan, the findings above and the first build's figures. It found five more serious cases, and the plan took all five in.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff_1v89_m40c the sign flop's trim spans 67.5 ps about a +7.4 ps offset, so its lowest threshold is -26.3 ps while the pump locks at -40.9 ps at vctrl 0.45 V. early never reaches zero mean, the gain loop never starts, and no failure is flagged.
     - serious
     - The trim reaches 60 ps either side of the pump's lock point at every corner, with steps of 2 ps or less at ss, and a trim stopped at either end reports a failed calibration.
     - The sign_flop bench's rows sign_flop_reach_low and sign_flop_reach_high (the threshold at trim 0 at least 100 ps early and at trim 255 at least 100 ps late, 60 ps either side of any lock point within the specification's 40 ps) and sign_flop_trim_step at every corner, and the logic bench's trim_end case, which puts the pump's lock point at the end of the trim and must report calibration failed.
   * - T2
     - N = 18.99 has min(F, 65536 - F) = 655, under the hold threshold of 1311, so it would be trained once and then held, although its 1.0 us residue period is short enough to train. 20 C of drift after lock leaves 1.1% gain error, about -38.5 dBc.
     - serious
     - The gain loop holds only below 600 (a residue period of 1.09 us), so N = 18.99 trains in place.
     - gincolt_ctrl holds the gain loop only while min(F, 65536 - F) < 600. The model bench prints model.gain_sign_errors, the correlation's sign at the threshold with the DTC 1% long and 1% short over the decisions next to the accumulator's wrap that the gain loop takes on a slow residue (project row model_gain_sign), and model.frac_spur_dbc at N = 18.99 after the LMS trim and again after a 1% DTC gain drift after lock (row fractional_spur), at every corner. The logic bench adds the hold-threshold cases at min(F, 65536 - F) = 600, where G must follow a 1% step either way, and 599, where G must stay held.
   * - T3
     - A typical part that starts at 85 C keeps the full tail and cools while locked to a 1.02 V swing at 27 C, which puts 2.12 V from gate to source on M3.
     - serious
     - amp_detect keeps running in lock with an upper and a lower threshold, and the sequencer steps the tail one code for each.
     - amp_detect with its two thresholds, measured in the vco bench at every corner (rows on both thresholds and their spread), and the logic bench's rising_swing cases, where the tail must step down after lock.
   * - T4
     - Every core nfet has its body at vss and its gate near VDD, so a stress row on any two terminals counts gate to body (2.68 V) and can never be met.
     - serious
     - The stress rows are |Vgs|, |Vgd| and |Vds|, each printed, with gate to body counted only while the device has no channel.
     - The vco bench prints vco.vgs_max_v, vco.vgd_max_v and vco.vds_max_v after the trim at every corner (project rows of 1.98 V), and gate to body while a device has no channel as a fourth figure, which is missed and listed (gincolt:spec:vco_gate_body_depleted).
   * - T5
     - The 1.5 us whole-transistor run took 15 to 23 minutes with about 450 MOSFETs, and the new blocks add about 210, which passes the 30-minute limit for one run.
     - serious
     - The lock point is probed after the tank has settled, the run's length in reference cycles keeps it under 25 minutes of one core, and the 1.5 us run is a recorded make target.
     - The lock bench finds fb's place in a short run, then weighs the pump's own charge in one probe with fb on the reference, after the tank has settled, against the pump's measured current, and runs 120 reference cycles. Its main run took 20.5 minutes of one core and the whole bench 27 minutes in ``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c`` at commit ddd8d42, with about eight other simulations sharing the machine. The 150-cycle run is the recorded make target lock-long (doc/runs.rst), not yet repeated with every block.

Review of the second part
-------------------------

The built loop, logic and model were reviewed against the specification, the plan and a clean-clone CI run of the landed design. Nine serious findings came out of it, and the repairs drew five more (V1 to V5), which the fixes below take in. U8 and V3 belong to the DTC's boundary steps, and the plate clear that cures them is part of the drawn DTC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The pump's amplifier held the dummy node at vctrl but nothing set the down current against the up current. Up was 1 to 2% high at 0.45 V and 3 to 4% low at 1.25 V, and static_phase_error reached 39.8 ps at ss_1v71_85c and 0.45 V.
     - serious
     - A replica branch at a tenth of the pump's size, whose middle node a trim amplifier holds at vctrl by steering a bounded current into the down sinks' diode mirror, with the dominant pole on the replica's node (V2).
     - The pump bench's mismatch over 0.40 to 1.30 V at every trim (row pump_mismatch), static_phase_error at 0.45, 0.85 and 1.25 V with 16 samples, the reference spur at the worst of the three voltages with the corner's largest VCO gain, and the project rows on the replica loop: phase margin and DC gain by injection at 0.40, 0.85 and 1.30 V and every trim, the pull-down with vctrl forced to 1.5 V, and the recoveries after release, en rising and a trim step (pump_replica_margin, pump_replica_gain, pump_overdrive_pulldown, pump_overdrive_recovery, pump_enable_recovery, pump_trim_recovery). pump_replica_gain misses at ss_1v71_85c and stands on signoff/pending.
   * - U2
     - The model took the pump's DC current, while a short pulse delivers 12 to 25% more charge, and at ss the ratio depends on vctrl. The static-error charge used nominal C1 and C2, and the hold resistance was a sizing target.
     - serious
     - The pump's charge per ps of offset is measured at five control voltages for each trim, each trim in one transient, and the plant and the linear loop take it at the lock voltage. R1, C1, C2 and the hold switch come from the corner's netlist, the VCO's load and lag from a control step with the tank running, and the linear loop carries the divider's and DTC's delay.
     - tests/test_model_loop.py and tests/test_pll_measure.py (a known pump against its charge slope, the delay in the loop), the loop bench's model_agreement at every corner (attempt 4 in doc/notes/loop-model-agreement.md), and the model bench's bandwidth and phase_margin rows.
   * - U3
     - Bandwidth was judged at five channels, and a channel between them left the window.
     - serious
     - bandwidth and phase_margin over the whole output range: the band and pump trim that gincolt_ctrl chooses are found once a band in a cold start around the plant, and each band is swept in 10 mV steps with both bands near each switch and both trims near each break (V4).
     - The model bench's bandwidth and phase_margin rows, printed as the worst of each band at every corner (doc/notes/model-bandwidth-range.md). Both are met at every corner since attempt 2, which lowered the pump's ladder and set the trim rule for its charge gain.
   * - U4
     - A restart after loss of lock took the window that found the loss as the first band's count. At N = 18.2 a frequency kick after lock gave five restarts and no lock in 90 us.
     - serious
     - A count is taken only while the band search or the gain measurement is counting, so the count in flight is dropped and each band is measured afresh.
     - The logic bench's relock cases on the tt, ss and ff sets (a 40-cycle kick after lock that must relock in the nearest band).
   * - U5
     - amp_high chose between stepping the tail and starting the band search in several flops at once, and wide enabled an 8-bit increment asynchronously.
     - serious
     - amp_high and amp_low pass two flops. early and wide are taken on the falling edge of clk_ref, and that flop feeds the gain loop's rising-edge flops directly as a half-cycle path (V5).
     - The logic bench's amp_high_chatter cases on the three sets, its gain_sign cases at F = 32768 and N = 18.37 with the DTC 2% long and short, and the reset test, whose random traffic now reaches the offset, gain and lock states.
   * - U6
     - Mutants that widen the lock count to ±3, raise the wide threshold from 8 to 64, or delete the tail's step up passed every case.
     - serious
     - Cases that pin each rule.
     - The logic bench's count_1150 and count_1154 cases (from the closing of the loop and after lock), wide_7_cycles and wide_8_cycles, and falling_swing, on the three sets. Each fails on a copy of the RTL with its rule broken (doc/notes/rtl-ctrl-mutants.md).
   * - U7
     - From gain word to code the path was 9.0 ns at ss_100C_1v60, against 9.5 ns less clock-to-output and set-up.
     - serious
     - The product acc·G is pipelined with the accumulator one edge ahead, in carry-save rows registered between the edges, and cleared at reset and in integer mode (V1).
     - tests/cases/rtl/tb_frac.sv, which compares the code with acc·G/2^22 bit for bit over 20,000 edges of random gain steps, scalings, overrides, channel changes and wraps, and the logic bench's code check on every edge of every case. The flow's setup slack (logic_setup) is not built yet.
   * - U8
     - The DTC's ramp is still high when the code changes, and the plates switched off then keep a memory below vss.
     - serious
     - The ramp reset before the code changes and every plate grounded across it (V3).
     - dtc_step, and dtc_sequence (the code-sequence difference) in the dtc bench, at every corner. Built: a plate clear from out to the falling edge of ref, with one clear device on every unit (doc/notes/dtc-slow-step.md).
   * - U9
     - The VCO's phase noise fell at exactly 20 dB a decade, so no flicker reached it. The varactor bias, the tail current and R1 were missing, and the pump's pulsed flicker was weighted by d.
     - serious
     - FM sensitivities of the varactor bias, the tail current and R1 with their .noise densities, the pump split into its always-on and pulsed parts (white by d, flicker by d²), the tail counted once, and the white floor read at the carrier.
     - tests/test_phase_noise.py (an ideal LC tank with a noisy Rp and an ideal limiter against Leeson's formula with F = 1, within 1 dB), tests/test_model_noise.py (d against d²), tests/test_model_plant.py (the plant's time-domain noise takes the same parts, with the flicker by d²), and the model bench's jitter row at every corner with the jitter by source (doc/notes/model-jitter.md).

Review of the drawn DTC in the loop
-----------------------------------

A clean-clone CI run with the drawn DTC in every bench that lists it was read as a designer would, with the DTC's code-sequence deck at ss re-run on the same extracted netlist with its internal nodes saved. It found five serious faults (W1 to W5). The revised timing went to one more reviewer, who found four faults in it (X1 to X4), and the plan took all nine in.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss the plate clear fell 6.34 ns after the ref edge (ref's fall at 5.0 ns and four stages into its 0.5 pF line), while in lock in rises 6.15 to 6.7 ns after it. Every code above about 190 started its ramp with the plates grounded, an 8% gain error in lock that the loop bench showed as a 25.3 ps settle error and a 35.7% model disagreement, and that no deck with a fixed in time could show.
     - serious
     - The clear is clr0 AND ref in a final NAND and a 48 um pull-down, so ref's fall reaches the clear net in two stages. Every DTC deck fires in as in lock, one delay of its own code ahead of a fixed fb time (the next ref edge less 40 ps), with ref at a 52% duty.
     - The rows dtc_release (at most 5.55 ns) and dtc_in_margin (at least 0.5 ns) in signoff/dtc.toml at every corner on the extracted block; the model's DTC curve and the loop bench's gain word from the same lock-timed staircase; settle and model_agreement at every corner.
   * - W2
     - One minimum inverter drove each segment line (128 switch gates and their wire), which took 2.0 ns to rise and 3.6 ns to fall at ss, so a line was still moving when in rose, and code 126 read after 129 was 4.77 ps off its staircase delay.
     - serious
     - A buffer on every switch-gate line, sized for its own load (bit0 to bit6 and seg1 to seg7, seg4 being code9 buffered), and wider pfets in the three-input decode.
     - The rows dtc_line_settle (at most 3.5 ns), dtc_line_margin (at least 0.5 ns) and dtc_sequence (at most 0.5 ps) at every corner.
   * - W3
     - Two rows once met (settle and model_agreement, both at ss) and the CI time were put on the pending list when the extracted DTC joined the loop.
     - serious
     - W1 and W2 mended at their cause. None of the three is listed.
     - CI, which fails on a miss of either row.
   * - W4
     - CI took 50.3 minutes on 8 cores and 235 core-minutes, with the DTC's 1024-code staircase simulated three times a corner.
     - serious
     - Every DTC row is judged once, in the DTC's own configuration, and the top configuration runs no dtc bench. The model bench's curve is a staircase of about 80 codes.
     - The README's recorded run and doc/notes/ci-time.md.
   * - W5
     - The replica loop's gain at ss was 25.1 dB against 30 dB, and the split up switch that met it waited on a static error with no margin against the mismatch draw.
     - serious
     - The static error's variance ranked device by device at ss and 0.45 V (the replica's source and sink against the pump's mirrors, 36%, and the phase detector, 30%). The replica was made a fifth of the pump with twice the area, the replica amplifier's pfet half doubled, and the split up switch merged.
     - pump_replica_gain at every corner, and static_phase_error with the default draw and with a second seed at ss (doc/notes/pump-replica.md).
   * - X1
     - A staircase fired in lock timing over all 1024 codes cannot hold at ss, where code 1023 takes 5.10 ns, so its in would rise before ref falls.
     - serious
     - Lock timing for the codes that the coder can issue at the corner (one VCO period at 1.82 GHz with 2% margin). Codes above them fire 0.5 ns after the clear's release, and neither the margins nor the model's fit use them.
     - tests/test_dtc.py (the coder's top code and the firing plan), and the dtc bench, which fails when an in edge misses its planned time by more than 10 ps.
   * - X2
     - With the DTC's rows moved, a failing top configuration stopped make before signoff/dtc.toml.
     - serious
     - No dtc bench in the top configuration. make signoff runs both configurations whatever the first gives and fails if either fails.
     - The Makefile's signoff target, which CI runs.
   * - X3
     - The gain word started at 34409, 78% above its trained value at ss, so until training ended in rose as early as 5.74 ns there.
     - serious
     - The gain word starts at 18000, below every corner's trained word (18,854 at ss), and its coarse step scales with G, so that the walk to ff's 55,000 stays short.
     - lock_time at every corner in the model bench, and the logic bench's cases (doc/notes/rtl-ctrl-gain-start.md).
   * - X4
     - The clear rail was one 0.23 um metal1 strip of about 600 um driven from its left end, whose far plates a capacitance-only extraction cannot show.
     - serious
     - The rail is fed from a 1.6 um channel track at both ends and near its quarter points, about 12 ps from far plate to driver by hand.
     - The hand calculation beside the rail in layout/dtc.tcl.

The divider bench now also changes s 3.7 to 4.7 ns before div_out, the window that the counters see at ss in lock (row divider_count at every corner).

Review of the locked loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The bandwidth rows named no definition, and no reference duty cycle was given, though the DTC releases its plates on ref's fall.
     - minor
     - The unity-gain crossover and a duty cycle of 31 to 52% are stated.
     - The README and the datasheet.
   * - Y2
     - The analog top level held an ideal 0 V source between the pump and the filter, a bench probe.
     - minor
     - The pump drives vctrl, and the lock bench's probe deck adds its own sense.
     - tests/test_analog_elements.py
   * - Y3
     - fb left the DTC's NAND in 260 ps against ref's 47 ps, so the pump locked fb 29 to 87 ps early.
     - serious
     - NAND pfet 16 um: fb rises in 38 to 53 ps.
     - static_phase_error with fb from the DTC; picked-code rows.
