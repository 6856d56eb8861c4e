# Loop bench

The loop bench closes the loop at every corner in two runs, since the whole transistor loop from a phase error takes longer than a CI run may. The settle run has a behavioural VCO and divider fitted at the corner and every other block on transistors. The ten-cycle runs have every block on transistors, start in lock and show the response to a reference step. The command is `python3 benches/pll.py loop`, whose script first measures the blocks at the corner for the model and then calls `run(corner, params)` in benches/loop_bench.py with those parameters. Every run is at N = 18.37 with the modulator and the DTC coder acting as RTL through d_cosim on Icarus.

## Runs

| Run | Blocks | Start | Length |
|---|---|---|---|
| band_B, preset_0, preset_1 | VCO, divider and DTC on transistors, open loop | band at 0.85 V, then 0.05 V either side of the estimate | 60 ns each |
| preset_behavioural | behavioural VCO, open loop | preset control voltage | 60 ns |
| dtc_staircase | DTC with the DTC bench's driver and load | codes 0 to 1023 in steps of 64 | 17 cycles |
| align_coarse, align_late, align_early | behavioural VCO and divider | fb near ref, then 100 ps late and early of zero | 8 cycles |
| settle | behavioural VCO and divider | fb 100 ps late of the probed lock point | 200 cycles |
| step_align | every block on transistors | preset control voltage | 5 cycles |
| steady, step | every block on transistors | fb at the settled offset of the run settle | 16 cycles |

The band is the one whose measured tuning curve (params.bands) meets N·fref nearest 0.85 V, and the VCO's tail code is the highest whose measured amplitude lies below amp_detect's upper threshold, where the trim from full current stops. Without parameters the bench measures two bands at 0.85 V, steps to the nearest, and takes tail code 1, where the trim stops at typical. The preset control voltage comes from two oscillator runs with the loop's loads and its 10 ps step, so trap's frequency error is in the preset. The behavioural VCO is fitted to the same runs and scaled by its own run at the preset.

The DTC's LSB is the least-squares slope of the staircase over the codes that one VCO period uses, and the gain word G = 64·Tvco/LSB is built into the logic of every loop run of that corner. The lock point of the settle run is placed by the pump's own charge, as in the lock bench (doc/notes/lock-start.md).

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

With every block in the deck the bench took 34.5 minutes of one core a corner, with three corners and other runs sharing the machine (signoff sim at each corner, commit 280f08f, 250 settle cycles): about 3.5 minutes of block measurements for the model, 4 of oscillator runs, DTC staircase and alignment, 17 for the behavioural settle (about 4 s a reference cycle) and 10 for the three runs on transistors (about 16 s a cycle). The settle figure of those runs, taken over their first 200 cycles, reads 1.42 ps at tt_1v80_27c, 2.35 ps at ss_1v71_85c and 1.31 ps at ff_1v89_m40c (1.28, 1.55 and 1.45 ps over all 250), so the settle run now stops after 200 cycles, which saves about 3.4 minutes a corner. The bench still takes about 31 minutes a corner, past the 30 minutes of one CI run, and the whole CI run past its 180 core-minutes (loop_bench_time on signoff/pending).

In the clean-clone CI run at commit cceb70f (200 settle cycles, eight benches at a time on 8 cores) the bench took 30.5 minutes at ss_1v71_85c and ff_1v89_m40c. At tt_1v80_27c it passed its 40-minute time-out in the run step_align, five reference cycles with every block on transistors, which had also not ended after 14 minutes of one core in the signoff sim run at commit 280f08f. The same run at ss and ff takes about 3 minutes. The cause is not found yet.
