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

RESULTS_TABLE

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine (it is installed under /opt/signoff with the process kit under PDK_ROOT). `signoff run signoff/gincolt.toml` runs every bench at the typical, slow and fast corners, compares the project's copy of the locked limits, and ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, which CI prints.

## Use

Both commands install what they need on a fresh machine first (scripts/setup.sh).

| Command | What it does |
|---|---|
| `make lock` | The main job: builds the logic and runs the whole transistor loop at typical (N = 18.37, from the preset band and control voltage with a 50 ps phase error, 1.5 us). |
| `make test` | The tests: pytest on every measurement and on the RTL, then `signoff run signoff/gincolt.toml` on every bench at every corner. CI runs this (.ci/run). |

While designing, `make sim BENCH=vco CORNER=ss_1v71_85c` runs one bench at one corner.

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
