# Gincolt

Gincolt is a fractional-N local-oscillator PLL for the frequency synthesizer of a SKY130 radio transceiver. It makes 1.82 to 1.90 GHz from a 100 MHz reference. The oscillator is a gm-boosted differential gate-to-source feedback Colpitts VCO with a 3-bit MIM bank, a sliced MOS varactor and a 2-bit tail trim held by an amplitude detector on the tank. The feedback divider is a TSPC 2/3 prescaler with pulse-swallow counters (N = 18 + S), and a TSPC frequency counter on the prescaler output serves band search and lock detection. A first-order 16-bit delta-sigma modulator sets N between 18.2 and 19.0, and a 10-bit switched-load DTC on the divider edge cancels the modulator's residue before the phase detector sees it. A bang-bang sign flop beside the PFD lets the logic trim the DTC's gain in the background by a sign-sign LMS loop. The PFD, with its own flip-flops and a window output for lock detection, drives a 400 uA charge pump into a second-order passive filter. A replica branch at a fifth of the pump's size, held at vctrl by a trim amplifier and with its up switch regulated to the pump's, matches the pump's down current to its up current at any control voltage.

Every analog block is hand-written SPICE on the SKY130 devices nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (spice/, one subcircuit a file). The control logic, gincolt_ctrl, is synthesisable SystemVerilog on the reference clock (rtl/): start-up sequencer, band search, VCO-gain measurement and pump trim, lock and loss-of-lock detection, amplitude regulation, the offset and gain loops, the register block, the modulator and the DTC coder. Its reference manual is doc/gincolt_ctrl.rst. The edge-by-edge loop model (model/) takes its parameters from block simulations at each corner and closes the loops around gincolt_ctrl in Icarus through cocotb.

```
ref_in ─► ref_buffer ─ ref ─┬────────────► pfd ─ up, dn ─► charge_pump ─► loop_filter ─ vctrl ─┐
                            │               ▲ fb   │ wide     ▲ trim            ▲ hold         ▼
                            ├─► sign_flop ◄─┤      │          │                 │     band ─► vco_core + coil ◄─ amp
                            │     │ early   │      │          │                 │                  │ tank
                            ▼     ▼         │      ▼          │                 │                  ├─► amp_detect ─ high, low
                         gincolt_ctrl ◄─────┼──────┘          │                 │                  ├─► cml_buffer ─► lo_p, lo_n
                            │  │  code ─► dtc ◄─ div_out ─ counters ◄─ prescaler ◄─ divider_input ◄─┘
                            │  │  s ────────────────────────────┘         │ pout
                            │  └─ count ◄─ freq_counter ◄──────────────────┘
                            └─ band, amp, trims, hold, enables, gate, clear        bias feeds every block
```

## Results

Every figure below comes from the clean-clone CI run at commit b3a8547 (`bash .ci/run`, which runs pytest and then `signoff run signoff/gincolt.toml` and, beside it, `signoff run signoff/dtc.toml`, with a copy of the locked limits beside the clone). signoff/gincolt.toml ended with SIGNOFF OPEN: 76 of 77 spec items passed, and the one that failed, the VCO's gate-to-body stress, is listed on signoff/pending; its faults check failed, because the gain loop's sign fault was written against the gain loop before its decision was registered and no longer applied (the patch is mended at 0ba9527, and the logic bench on the patched copy gives 58 failures; a clean-clone CI run at 0ba9527 was not finished in this session). signoff/dtc.toml, the drawn DTC on its extracted netlist, ended with SIGNOFF PASS: no DRC error, an LVS match, its layout fault caught, and every DTC row met at every corner. Transistor figures come from the schematic, with junction areas and estimated wire loads, except the DTC, which every bench that lists it simulates as signoff's extraction of its layout. Model figures come from the edge-by-edge model on parameters that the same bench measured at that corner, with gincolt_ctrl itself in Icarus closing the loops. Worst is the worst of tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c, and of 16 fixed-seed mismatch samples where a row asks for them. doc/results_table.rst has every row of that run, and the datasheet (doc/datasheet.rst) gives each with its source.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Lowest output frequency | at most 1.82 GHz | 1.778 GHz (ff) | schematic, vco bench |
| Highest output frequency | at least 1.90 GHz | 1.921 GHz (ss) | schematic, vco bench |
| Adjacent band overlap | at least 20% | 31.7% (ss) | schematic, vco bench |
| Amplitude law n(1+2/π)(2IB)Rp | within 25% | 17.0% (ff) | schematic, vco bench |
| Start-up factor 0.5[1+(gm3/gm1)(1+C1/C2)] | within 25% | 14.8% (ff) | schematic, vco bench |
| Static phase error, mean ± 3 sigma of 16 samples, vctrl 0.45, 0.85 and 1.25 V, fb from the drawn DTC and ref loaded by every block that it drives | ±40 ps | -31.4 ps (ff, 1.25 V) | extracted DTC and schematic, pump bench (CI run at 8e03822) |
| Reference spur, largest VCO gain of the corner | at most -45 dBc | -86.0 dBc (ss) | schematic, pump bench |
| DTC span | at least 600 ps | 625.8 ps (ff) | extracted, dtc bench (CI run at 8e03822) |
| DTC largest step | at most 2.5 ps | 2.15 ps (ss) | extracted, dtc bench (CI run at 8e03822) |
| Loop bandwidth (the open loop's unity-gain crossover) over the output range, every band in 10 mV steps | 0.7 to 1.3 MHz | 0.723 (ss) to 1.243 MHz (ff) | model, model bench |
| Phase margin over the output range | at least 55 deg | 55.8 deg (ff) | model, model bench |
| Random jitter, 10 kHz to 50 MHz, N = 18.37 (estimate) | at most 1.5 ps | 0.69 ps (ss) | model, model bench |
| Fractional spur, N = 18.99, after LMS trim and after a 1% DTC drift | at most -42 dBc | -53.2 dBc (ff) | model on the extracted DTC's lock-timed curve, model bench |
| Lock time from cold start, band search included, N = 18.2, 18.37, 18.998, 19.0, two seeds | at most 30 us | 24.6 us (ff) | model, model bench |
| Settled error, phase-domain VCO and divider | at most 5 ps | 1.52 ps (ss) | schematic and extracted DTC with phase-domain stand-ins, loop bench |
| Ten cycles on transistors: count errors, correction of a 50 ps step | 0, at least 10% | 0, 34.9% (tt) | schematic and extracted DTC, loop bench |
| Model against transistors on that step | at most 20% | 11.1% (ss) | schematic, extracted DTC and model, loop bench |
| Whole transistor loop, settled error and count errors | at most 5 ps, 0 | 3.59 ps, 0 (tt) | schematic and extracted DTC, lock bench |
| Power at typical, in lock | at most 90 mW | 18.9 mW | schematic and extracted DTC, lock bench |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 of 149 cases; 0 | RTL in Icarus around the model, logic bench |
| Routing and slack of the logic, slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, 5% derate | 0 violations, no negative slack | 0; setup +0.026 ns (slow), hold +0.106 ns (fast) | routed netlist, flow bench |

The pump bench reads the static phase error on the static_phase bench's deck: fb from the extracted DTC as gincolt_analog wires it, its in from copies of the counters' buffer and output stage, and ref loaded by the pfd, the sign flop, the DTC and the logic's clock pin. fb rises in 38 to 53 ps against ref's 39 to 57 ps. The static_phase bench runs the same deck without mismatch at the pump codes that the trim rule picks at each corner (at worst -18.8 ps, ff_1v89_m40c, code 00, 1.25 V). The static phase row above, these figures and the DTC's span and largest step come from the clean-clone CI run at commit 8e03822, where the DTC's output NAND drives fb through a 16 um pfet, not from the CI run named above (doc/notes/static-phase-dtc-edge.md).

The stretch rows are met as well (jitter 0.69 ps against 1.2 ps, fractional spur -53.2 dBc against -45 dBc). Rows that are missed or not built stand in signoff/pending with their reason and attempt, and CI prints that list. The DTC's own rows (its INL, gain, power, code-sequence difference and the margins of its cycle budget) are in doc/results_table_dtc.rst from the same run.

The logic's stock OpenROAD flow (flow/run.sh, which the flow bench runs and `make flow` runs into build/flow) places and routes gincolt_ctrl in 5,169 cells on a core of 129,980 um² with no routing or antenna violation, in 13.0 minutes of wall time on three cores in that run (9.8 minutes and 23.2 minutes of processor time when run alone at commit 008b2e9). Setup was first missed by 4.59 ns at the slow corner in the gain loop's half-cycle path, and is met since the gain and offset loops register the early decision before using it (doc/notes/flow.md).

The clean-clone CI run at commit 8e03822 took 70.2 minutes on 8 cores and used 347.8 minutes of processor time (user and system, pytest, builds and the flow's three threads included), on an AMD EPYC machine of 8 cores, which for its first 32 minutes also ran one or two transistor benches outside CI; it was green, with signoff/gincolt.toml SIGNOFF OPEN (79 of 80 items, the miss on signoff/pending, 3 of 3 faults caught) and signoff/dtc.toml SIGNOFF PASS. The run at 0e57226 took 79.4 and 484.7 minutes on the same machine. That is past the 180 core-minutes allowed and the 30 minutes aimed at, so ci_time stands on signoff/pending (doc/notes/ci-time.md); on a machine of two cores the same work could not end within CI's 120 minutes. The longest bench is the lock bench, which runs the whole transistor loop at N = 18.37 with the modulator acting, from band 4 at its preset control voltage, with fb placed 50 ps late of the lock point that the pump's own charge gives, for 120 reference cycles, and took 44.7 minutes at 8e03822; the loop bench took 31 to 36 minutes a corner, and the pump bench, whose 144 sampled runs take fb from the DTC, 95.3 core-minutes in all. `make signoff` runs the two configurations side by side at the same priority, the DTC's on one core (two from eight cores up) and the top one on all cores but one, and every bench's time-out is three times its minutes (patience = 3), since the time-outs were set on the faster machine.

![Lock transient at typical](doc/img/lock_typical.png)

![VCO tuning at typical](doc/img/tuning_typical.png)

Random jitter and phase noise are estimates: device noise from .noise at the bias points of the cycle, the oscillator's phase sensitivity from charge kicks in one transient, shaped by the loop. The reference source's own noise is left out. All three figures here come from the same CI run (scripts/plots.py and scripts/phase_noise_plot.py on its run folders).

![Phase noise by source at typical](doc/img/phase_noise_typical.png)

The DTC as drawn (layout/dtc.tcl, built by `make layout`), pictured by KLayout from the built GDS with `make layout-png` (scripts/layout_png.py). The unit columns run along the top with the base capacitor at the right end, the switch row below them, and the logic and its track channel at the lower left.

![DTC layout](doc/img/dtc_layout.png)

## Benchmarks

| What | Speed, one core |
|---|---|
| The edge-by-edge plant alone, locked at N = 18.37 (`python3 -m model.speed`) | about 15,000 reference cycles a second |
| gincolt_ctrl in Icarus around the plant, cold starts of the logic bench (`python3 benches/logic.py`) | about 2,800 reference cycles a second |

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine (it is installed under /opt/signoff, with the process kit under PDK_ROOT). `signoff run signoff/gincolt.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch samples where a row asks for them, compares the project's copy of the locked limits, and ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and CI prints that list.

## Use

Both commands install what they need on a fresh machine first (scripts/setup.sh).

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic, the DTC's layout and its extraction, and runs the whole transistor loop at typical (N = 18.37, from the preset band and control voltage with fb 50 ps late of the lock point, 120 reference cycles). It prints each step (presets, alignment, the main run) as it starts and the main run's simulated time every ten reference cycles, about every 1.7 minutes, then the rows and the verdict. |
| `make test` | The tests: pytest on every measurement, the model and the RTL, then the DTC's layout (`make layout`, Magic) and signoff's extraction of it (`make extract`), `signoff run signoff/gincolt.toml` on every bench at every corner, and `signoff run signoff/dtc.toml` on the drawn DTC (DRC, LVS, its bench on the extracted netlist and its layout fault). CI runs this (.ci/run). |

While designing, `make sim BENCH=vco CORNER=ss_1v71_85c` runs one bench at one corner. `make lock-long` runs the lock bench for 150 cycles, and `make settle` runs the whole transistor loop for 500 reference cycles from the band's control voltage preset at vmid, which needs frequency acquisition (about 100 minutes of one core); both results are recorded in doc/runs.rst. `make flow` takes gincolt_ctrl through the stock OpenROAD flow into build/flow, and `make crossings CROSSING=NAME` runs the block benches at one crossing of the ranges (doc/crossings.rst).

The loop model's parameter sets in tests/cases are written by the model bench itself: `GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner tt_1v80_27c` measures every block at that corner, runs the model's rows and writes tests/cases/model_params_tt.json (likewise ss_1v71_85c and ff_1v89_m40c). The logic bench runs on those three sets.

The figures in doc/img are made from the files that a bench run leaves in its folder: `python3 scripts/plots.py tuning RUN_FOLDER doc/img/tuning_typical.png` (vco bench), `python3 scripts/plots.py lock RUN_FOLDER doc/img/lock_typical.png` (lock bench) and `python3 scripts/phase_noise_plot.py RUN_FOLDER doc/img/phase_noise_typical.png` (model bench). The datasheet's results tables are written from a whole run: doc/results_table.rst by `python3 scripts/results_table.py build/signoff/gincolt/spec/table.md "RUN"`, doc/results_table_dtc.rst likewise from build/signoff/dtc/spec/table.md with signoff/dtc.toml as a third argument, and doc/model_table.rst (the model's rows and jitter by source at each corner) by `python3 scripts/model_table.py build/signoff/gincolt/spec "RUN"`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file, and the levels above (vco, divider, gincolt_analog) |
| rtl/ | gincolt_ctrl and its parts, one module a file |
| flow/ | The stock OpenROAD flow's configuration and constraints for gincolt_ctrl, its run script and its per-corner report |
| model/ | The edge-by-edge loop model, its analysis and the co-simulation of gincolt_ctrl around it |
| benches/ | The benches of signoff/gincolt.toml, their measurement modules and the behavioural stand-ins |
| gincolt/ | The ngspice runner, the measurements and the loop decks shared by the benches |
| tests/ | pytest tests; tests/cases holds inputs written here |
| doc/ | The datasheet, the logic's manual, the design review, the swap record, the recorded runs, the planted faults (doc/faults.rst) and one note for each design failure |
| signoff/ | The configuration, the locked limits (an unedited copy) and the pending list |
