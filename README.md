# Gincolt

Gincolt is a fractional-N local-oscillator PLL for the frequency synthesizer of a SKY130 radio transceiver. It makes 1.82 to 1.90 GHz from a 100 MHz reference. The oscillator is a gm-boosted differential gate-to-source feedback Colpitts VCO with a 3-bit MIM bank and a sliced MOS varactor. The feedback divider is a TSPC 2/3 prescaler with pulse-swallow counters (N = 18 + S). A first-order 16-bit delta-sigma modulator sets N between 18.2 and 19.0, and a 10-bit switched-load DTC on the divider edge cancels the modulator's residue before the phase detector sees it. A PFD with its own flip-flops drives a 400 uA charge pump with a replica amplifier into a second-order passive filter.

Every analog block is hand-written SPICE on the SKY130 devices nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (spice/, one subcircuit a file). The modulator and the DTC coder are SystemVerilog (rtl/), run inside the transistor decks through ngspice's d_cosim on Icarus.

```
ref_in ─► ref_buffer ─ ref ─┬────────────► pfd ─ up, dn ─► charge_pump ─► loop_filter ─ vctrl ─┐
                            │               ▲ fb              ▲ trim            ▲ hold         ▼
                            ├─► sign_flop ◄─┤                 │                 │     band ─► vco_core + coil
                            │     │ early   │                 │                 │                  │ tank
                            ▼     ▼         │                 │                 │                  ├─► cml_buffer ─► lo_p, lo_n
                         gincolt_ctrl ─ code ─► dtc ◄─ div_out ─ counters ◄─ prescaler ◄─ divider_input
                            │  └─ mod_s ────────────────────────┘
                            └─ band, trim, hold, enables                    bias feeds every block
```

## Results

Figures from the clean-clone CI run (`bash .ci/run`, which runs `signoff run signoff/gincolt.toml`) at commit 70532d1, repeated with the same figures at commit 9bfb21c. Every measured figure comes from the transistor schematic with junction areas and estimated wire loads; nothing is drawn or extracted yet. Worst is the worst of tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c unless a corner is named. The datasheet (doc/datasheet.rst) has every row.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Lowest output frequency | at most 1.82 GHz | 1.778 GHz (ff) | schematic, vco bench |
| Highest output frequency | at least 1.90 GHz | 1.929 GHz (ss) | schematic, vco bench |
| Adjacent band overlap | at least 20% | 30.1% (ss) | schematic, vco bench |
| Amplitude law n(1+2/π)(2IB)Rp | within 25% | 17.0% (ff) | schematic, vco bench |
| Start-up factor 0.5[1+(gm3/gm1)(1+C1/C2)] | within 25% | 14.8% (ff) | schematic, vco bench |
| Static phase error, 3 sigma of 16 samples | ±40 ps | -26.1 to +29.9 ps (ss) | schematic, pump bench |
| Reference spur | at most -45 dBc | -83.4 dBc (ss) | schematic, pump bench |
| DTC span | at least 600 ps | 654 ps (ff) | schematic, dtc bench |
| DTC largest step | at most 2.5 ps | 5.66 ps (ss), missed | schematic, dtc bench |
| Whole transistor loop, settled error | at most 5 ps | 1.29 ps (tt) | schematic, lock bench |
| Whole transistor loop, divider periods off the modulus | 0 | 0 (tt) | schematic, lock bench |
| Power at typical | at most 90 mW | 25.1 mW | schematic, lock bench |
| Loop bandwidth, N = 18.2 to 19.0 | 0.7 to 1.3 MHz | 0.888 to 1.290 MHz (both ff) | model, model bench |
| Phase margin, N = 18.2 to 19.0 | at least 55 deg | 60.5 deg (ss) | model, model bench |
| Random jitter, 10 kHz to 50 MHz, N = 18.37 (estimate) | at most 1.5 ps | 0.509 ps (ss) | model, model bench |
| Fractional spur, N = 18.99, after LMS trim and after a 1% drift | at most -42 dBc | -32.4 dBc (ff), missed | model on the schematic DTC, model bench |
| Lock time from cold start, band search included | at most 30 us | 27.8 us (ss) | model, model bench |
| Settle, lock count, correction and agreement at every corner | | not built | loop bench |
| Logic bench, reset test, routing and slack | | not built | logic and flow |

The lock bench runs the whole transistor loop at N = 18.37 with the modulator acting, from band 4 and its preset control voltage, with fb placed 50 ps late of the lock point that two short probes estimate, for 1.5 us. It took 23 minutes on one core in that run, with the other benches sharing the machine.

![Lock transient at typical](doc/img/lock_typical.png)

The lock transient above and the tuning curves below come from the same run (made by scripts/plots.py from the files the lock and vco benches leave in their run folders).

![VCO tuning at typical](doc/img/tuning_typical.png)

The model rows come from `signoff sim signoff/gincolt.toml model` at each corner at commit 12950f6. That bench measures every block on the schematic at the corner (5.0 to 5.7 minutes of one core on a shared machine), fills the model's parameters and runs gincolt_ctrl in Icarus around the edge-by-edge plant (about 12 s). Random jitter is an estimate from .noise at the bias points of the cycle and the oscillator's phase sensitivity from charge kicks, and leaves out the reference source's own noise.

![Phase noise by source at typical](doc/img/phase_noise_typical.png)

Rows that are missed or not built yet stand in signoff/pending with their reason, and CI prints that list.

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine (it is installed under /opt/signoff with the process kit under PDK_ROOT). `signoff run signoff/gincolt.toml` runs every bench at the typical, slow and fast corners, compares the project's copy of the locked limits, and ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which CI prints.

## Use

Both commands install what they need on a fresh machine first (scripts/setup.sh).

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and runs the whole transistor loop at typical (N = 18.37, from the preset band and control voltage with a 50 ps phase error, 1.5 us). |
| `make test` | The tests: pytest on every measurement and on the RTL, then `signoff run signoff/gincolt.toml` on every bench at every corner. CI runs this (.ci/run). |

While designing, `make sim BENCH=vco CORNER=ss_1v71_85c` runs one bench at one corner.

The loop model's parameter sets in tests/cases are written by the model bench itself: `GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner tt_1v80_27c` measures every block at that corner, runs the model's rows and writes tests/cases/model_params_tt.json (likewise ss_1v71_85c and ff_1v89_m40c). The phase-noise figure comes from the same run: `python3 scripts/phase_noise_plot.py build/signoff/gincolt.sim.model/spec/model/tt_1v80_27c doc/img/phase_noise_typical.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file, and the levels above (vco, divider, gincolt_analog) |
| rtl/ | The modulator, the DTC coder and the reset synchroniser |
| benches/ | The benches of signoff/gincolt.toml, their measurement modules and the behavioural stand-ins |
| gincolt/ | The ngspice runner, the measurements and the loop decks shared by the benches |
| tests/ | pytest tests; tests/cases holds inputs written here |
| doc/ | The design review, the datasheet, the swap record and one note for each design failure |
| signoff/ | The configuration, the locked limits (an unedited copy) and the pending list |

The figures in doc/img are made by scripts/plots.py from the files that a bench run leaves in its folder.
