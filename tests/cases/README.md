# Test inputs

These files are written by the project's own commands and read by its tests and benches. The logic bench runs on the three measured sets.

| File | Written by | Contents |
|---|---|---|
| model_params_tt.json, model_params_ss.json, model_params_ff.json | `GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner tt_1v80_27c` (and at ss_1v71_85c, ff_1v89_m40c) | The loop model's parameters of one corner, measured by the model bench on the schematic netlist; the run and commit are named in each file |
| ideal_tank.sp | written in the tree, not generated | An ideal LC oscillator with a noisy Rp and a noiseless limiter, the known answer of the phase-noise path against Leeson's formula (tests/test_phase_noise.py) |
| rtl/ | written in the tree, not generated | Icarus testbenches of the logic |
| flow/ | written in the tree, not generated | Excerpts of the flow's per-corner report (flow/report.tcl), read by tests/test_flow.py |
