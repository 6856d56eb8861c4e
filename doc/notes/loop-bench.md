# Loop bench

The loop bench closes the loop at every corner in two kinds of run, since the whole transistor loop from a phase error takes longer than a CI run may. The settle run has phase-domain stand-ins for the VCO and the divider, fitted at the corner, and every other block on transistors, the sign flop by its fb and ref delay stages alone. The ten-cycle runs have every block on transistors, start in lock and show the response to a reference step. The command is `python3 benches/pll.py loop`, whose script first measures the blocks at the corner for the model and then calls `run(corner, params)` in benches/loop_bench.py with those parameters. Every run is at N = 18.37 with the modulator and the DTC coder acting as RTL through d_cosim on Icarus.

## Runs

| Run | Blocks | Start | Length |
|---|---|---|---|
| band_B, preset_0, preset_1 | VCO, divider and DTC on transistors, open loop | band at 0.85 V, then 0.05 V either side of the estimate | 60 ns each |
| dtc_staircase | DTC with the DTC bench's driver and load, only when the bench runs without the model's parameters | codes 0 to 1023 in steps of 64 | 17 cycles |
| align_coarse, align_late, align_early | phase-domain VCO and divider, sign flop's delay stages | fb near ref, then 100 ps late and early of zero | 8 cycles |
| settle | phase-domain VCO and divider, sign flop's delay stages | fb 100 ps late of the probed lock point | 200 cycles |
| step_align | every block on transistors | preset control voltage | 5 cycles |
| steady, step | every block on transistors | fb at the settled offset of the run settle | 16 cycles |

The band is the one whose measured tuning curve (params.bands) meets N·fref nearest 0.85 V, and the VCO's tail code is the highest whose measured amplitude lies below amp_detect's upper threshold, where the trim from full current stops. Without parameters the bench measures two bands at 0.85 V, steps to the nearest, and takes tail code 1, where the trim stops at typical. The preset control voltage comes from two oscillator runs with the loop's loads and its 10 ps step, so trap's frequency error is in the preset, and the phase-domain VCO takes the tuning line through the same two runs. The runs lie 0.05 V either side of the estimate, which is read off the band's curve. That curve is corrected for trap's error, so the estimate is taken where it gives the frequency that a 10 ps run reads as N·fref (about 2.0 MHz above it), and the runs are taken again about the first result only if it lies more than 40 mV from the estimate.

In the runs on transistors the frequency counter counts, as it does in lock. Held clear, it made the operating point of those runs fall back to ngspice's transient operating point, which never ended at typical (doc/notes/loop-bench-operating-point.md).

## Phase-domain stand-ins

The settle run's VCO and divider are stand-ins that need no waveform at the VCO's rate (benches/behavioural/vco_phase.sp, divider_phase.sv and the deck lines of gincolt/loop.py's phase_edges). The VCO's phase is f_n·t + θ, with f_n = (18 + F/65536)·fref and θ the integral of f(vctrl) − f_n on a 1 nF node, so θ stays within a few cycles and keeps its accuracy over any run. The divider edge that ends M = k·N + R VCO cycles then falls at k/fref + (R − θ)/f_n. The logic's Icarus run keeps R in 1/65536 of a cycle, adding 18 + s − N at each reference edge with the pipeline of the transistor divider (the modulus chosen at edge k ends at divider edge k + 2), and drives it as a 20-bit offset-binary bus 4.5 ns after the edge, after one divider pulse has ended and before the next begins. A sawtooth of 1 V/ns on the reference grid carries k/fref, and a smooth window on it makes the divider pulse, eight VCO cycles long, which drives the DTC through the DTC bench's output stage as before.

With no 1.84 GHz waveform to follow, these runs take a 25 ps maximum step, against 10 ps for every run with the transistor VCO. In an open-loop check (10 mV above the preset, the stand-ins alone) the divider period came out within 0.07 ps of its exact value at a 5 ps step, with 0.4 to 0.6 ps rms of timing noise at 10 ps and 1.1 to 1.5 ps at 25 ps. In the whole settle deck, whose transistor edges shorten the steps about every edge, the cycle-to-cycle noise of the last 60 offsets about a cubic fit was 0.61 ps rms at typical, against 0.54 ps with the quadrature-oscillator stand-in of earlier runs and 0.49 ps in the lock bench's transistor loop (signoff sim loop at tt_1v80_27c on the tree of commit c931d44, against the clean-clone CI run at commit cceb70f).

Nothing in the settle run or the alignment probes reads the sign flop's early output, so those decks carry only the flop's fb and ref delay stages as drawn, with the trim units' lines on their static levels (sign_flop_stand_in in gincolt/loop.py), and fb and ref keep the flop's own load. The sense amplifier and latch took 14% of the settle's processor time. On the settle deck of the clean-clone CI run at commit 4781406 at typical, from the same start, the stand-in moved the settle figure from 1.117 ps to 1.151 ps and the mean of the last 30 offsets by 0.009 ps, and no offset by more than 0.31 ps.

The two stand-ins settle to the same offset (−25.7 ps against −26.5 ps, from 78.2 ps against 78.4 ps) with the same settle figure (1.40 ps against 1.42 ps), but they follow the step differently. Normalised to its start, the offset at the tenth cycle is 0.62 with the phase-domain stand-ins, 0.49 with the quadrature oscillator and 0.55 in the lock bench's transistor loop (from a 50 ps start), so the two stand-ins lie either side of the transistors by about a tenth of the step. The cause of the quadrature oscillator's faster response was not found. The settle figure is a spread over the last 30 cycles and the ten-cycle runs are on transistors, so neither row rests on the stand-ins' early response.

The DTC's LSB is the least-squares slope over the codes that one VCO period uses, taken from the model's DTC curve of the corner (params.dtc_delay, fitted to the block measurement's 79-code staircase with the same driver and load), or from the bench's own 17-code staircase when it runs without parameters. The gain word G = 64·Tvco/LSB is built into the logic of every loop run of that corner. The lock point of the settle run is placed by the pump's own charge, as in the lock bench (doc/notes/lock-start.md).

## Figures

| Figure | Run | Definition |
|---|---|---|
| settle_error_ps | settle | largest distance of the last 30 edge offsets from their mean, with the drift of their fitted line over 30 more cycles (doc/notes/loop-settle-drift.md) |
| count_errors | steady and step | divider periods after the first compared edge whose VCO count differs from 18 + s |
| correction_pct | steady and step | fb displacement (fb with the step less fb without it) at the tenth reference edge after the step, as a share of the 50 ps step, signed |
| agreement_pct | steady and step against the model | largest distance between the transistor and model displacements over the step edge and the ten after it, as a share of the model's largest displacement |

The step moves every reference edge from the second compared one on by 50 ps, so the first compared edge shows both runs starting alike. The two runs share the preset and the fixed maximum step, so a preset frequency error moves fb in both by the same amount and cancels in the displacement. The model's response is model/loop.py's plant_step_response with the same band, pump trim (01), fraction, gain word and step, started in lock.

Each figure is printed after a note line that names its run.

## Run time

With every block in the deck the bench took 34.5 minutes of one core a corner, with three corners and other runs sharing the machine (signoff sim at each corner, commit 280f08f, 250 settle cycles): about 3.5 minutes of block measurements for the model, 4 of oscillator runs, DTC staircase and alignment, 17 for the behavioural settle (about 4 s a reference cycle) and 10 for the three runs on transistors (about 16 s a cycle). The settle figure of those runs, taken over their first 200 cycles, reads 1.42 ps at tt_1v80_27c, 2.35 ps at ss_1v71_85c and 1.31 ps at ff_1v89_m40c (1.28, 1.55 and 1.45 ps over all 250), so the settle run now stops after 200 cycles, which saves about 3.4 minutes a corner. The bench then still took about 31 minutes a corner, past the 30 minutes of one CI run, and the whole CI run passed its 180 core-minutes.

In the clean-clone CI run at commit cceb70f (200 settle cycles, eight benches at a time on 8 cores) the bench took 30.5 minutes at ss_1v71_85c and ff_1v89_m40c, and at tt_1v80_27c it passed its 40-minute time-out in the run step_align (doc/notes/loop-bench-operating-point.md). Its settle run, with the quadrature-oscillator stand-in, took 12.6 minutes at ss_1v71_85c for 244,536 time points.

With the phase-domain stand-ins and the counter counting in the runs on transistors, `signoff sim signoff/gincolt.toml loop --corner tt_1v80_27c` took 22.3 minutes, with about seven other simulations sharing the machine's 8 cores: 3.4 minutes of block measurements, 1 of oscillator runs and DTC staircase, 1.1 for the three alignment probes (about 22 s each, against about 40 s before), 6.7 for the settle (108,272 time points) and 9.9 for the three runs on transistors (95, 255 and about 250 s).

With C2 at four cells and the model carrying the VCO's load and lag, the same command took 22.7 minutes at tt_1v80_27c (commit ddd8d42, nine other simulations on the machine) and 21.8 minutes at ff_1v89_m40c (commit 435245c). The block measurements now take 3.7 to 4.9 minutes, with nine-point tuning curves in the bands in use and the VCO's load run. At ss_1v71_85c the bench stops after its settle run, in 13.7 minutes, because its runs on transistors cannot start from their operating point (doc/notes/loop-bench-operating-point.md).

| Corner | settle_error_ps | count_errors | correction_pct | agreement_pct | Run |
|---|---|---|---|---|---|
| tt_1v80_27c | 1.44 | 0 | 35.2 | 12.6 | commit ddd8d42 |
| ss_1v71_85c | 1.30 | not measured | not measured | not measured | commit 435245c |
| ff_1v89_m40c | 1.25 | 0 | 70.8 | 12.3 | commit 435245c |

In the clean-clone CI run at commit 157a766 (`bash .ci/run`, eight benches at a time on 8 cores) the bench took 22.0 minutes at tt_1v80_27c, 13.6 at ss_1v71_85c (settle only) and 22.4 at ff_1v89_m40c, with the same figures as the table above but for tt (settle 1.45 ps, correction 35.3%, agreement 12.7%). The whole run took 36.4 minutes, and its benches' own times add up to 170 core-minutes, the lock bench's 27.0 minutes being the longest. Runs on transistors at ss_1v71_85c, once they start from their operating point, would add about 9 minutes.

In the clean-clone CI run at commit 8ecae44, with the operating-point guide, the bench took 21.1 minutes at tt_1v80_27c, 20.0 at ss_1v71_85c (now with its runs on transistors) and 23.2 at ff_1v89_m40c. The whole run took 34.4 minutes on 8 cores, and its benches' own times add up to 181.2 core-minutes, past the 180 allowed; that stands on signoff/pending as ci_time.
