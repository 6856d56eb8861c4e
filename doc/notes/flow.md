# gincolt_ctrl in the stock OpenROAD flow

## Run

flow/run.sh takes gincolt_ctrl through the stock flow on sky130hd into build/flow. Synthesis reads the RTL through slang with `-noabc`, and the flow times and repairs two Liberty corners, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95). flow/constraint.sdc gives clk_ref a 10 ns period, 2 ns of input and output delay (1.5 ns on early and wide), 0.1 ns of clock uncertainty and a 5% derate, early and late. Both slack margins are 0.1 ns. After the final report, flow/report.tcl writes the worst setup and hold slack of each corner on the extracted routing, the router's DRC and antenna counts, the cell count (fill, decap and tap cells left out) and the core area.

## Failure

The block routes clean and meets hold at both corners, but misses setup at the slow corner by 4.6 ns. At commit 008b2e9 (`signoff sim signoff/gincolt.toml flow --corner tt_1v80_27c`):

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | -4.59 ns | +1.75 ns |
| Worst hold slack | +0.50 ns | +0.106 ns |
| Route and antenna violations | 0 | |
| Cells, core area | 5,453 cells, 125,408 um² | |

Three groups of paths fail, all at the slow corner. The table gives them on the routed netlist of the first run (commit 33608a5), timed with its SPEF by a scratch OpenSTA script with the same constraints:

| Path | Failing endpoints | Worst slack, slow | Cells on the worst path |
|---|---|---|---|
| early_taken (falling edge) into gain_loop's shift and run length, a half cycle | 27 | -4.76 ns | 13 |
| gain_loop.shift to gain_loop.word, a full cycle | 19 | -4.13 ns | 23 |
| regs.channel_frac to dsm.coder's sum rows, a full cycle | 12 | -0.41 ns | not counted |

The half-cycle path carries the early decision through `up`, the count of the window (net_next), its magnitude (net_size), the faint and reversal tests and the shift update, 9.5 ns of logic at the slow corner in 5 ns. The full-cycle path shifts the gain word by the variable shift (scaled_step), compares it with unit_step, selects the step and adds or subtracts it into word, 13.8 ns. The same netlist at sky130_fd_sc_hd__tt_025C_1v80 still misses the half-cycle path by 0.11 ns. Neither path can be closed by the flow, since the slow corner needs about half the delay that synthesis gives.

## Fix

The fix is in the RTL. One way is to leave only the comparison with residue_high in the early flop's half cycle, registered at the next rising edge, and to update the window count and its tests a cycle later. The gain loop could register its scaled step one edge ahead of the add, and the coder's sum rows need less logic behind channel_frac. Each must keep the timing of decision against code that the logic bench checks. logic_setup stays on signoff/pending until then.

## Attempts

| Run | Commit | Settings | Worst setup, slow | Wall, processor time |
|---|---|---|---|---|
| 1 | 33608a5 | core utilisation 40%, density 0.60, repair of every violating endpoint after the tree and after global routing | -4.76 ns | 15.9 min, 36.1 min |
| 2 | 008b2e9 | core utilisation 35%, density 0.45, repair of the worst 5% after the tree and none after global routing | -4.59 ns | 9.8 min, 23.2 min |

Both ran on three cores while other simulations kept about six of the machine's eight cores busy. Under signoff the bench gets one core (OMP_NUM_THREADS, which nproc follows), and the same flow as run 2 took 23.4 minutes of wall time and 23.3 minutes of processor time there, with the same figures. Routing takes most of the time, 1,210 of the 1,380 processor-seconds of run 2. Pin access runs once in global routing and once in each run of the detailed router (69 to 96 s each). The router starts from about 2,300 violations, most of them met1 shorts, and clears them in six iterations, and a repair of antennas then needs a second, shorter run of the router. The 3-minute aim for CI is not met, because the block is 5,450 cells rather than the 3,000 planned.

## Attempt in the RTL

The RTL was pipelined in commits fe32416 and 5888c04, and the stock flow then meets setup at both corners.

| Block | Change |
|---|---|
| gain_loop | Only the early decision's comparison with residue_high (up) is made in the half cycle. It is registered at the rising edge with take, enable and the residue's rise, and word and the window's count take it one edge later. The window's tests (net size, faint, reversal) and the shift update run one edge after the close, from the registered net and count of the closed window. The step is registered (step_held) from the word and shift of the edge before, so the add starts at a flop. |
| offset_loop | The first flow run after the gain loop's change failed by 1.06 ns on the same kind of half-cycle path, from early_taken into offset_loop.stage and trim. early is now registered with its take and counted one edge later. |
| gincolt_ctrl | The modulator's fraction and integer mode come from flops of their own (modulator_frac, modulator_integer), so the coder's rows no longer wait on channel_frac's fanout and the training select. |

Every decision is still formed at the same edge against the same residue as before, and only its use moves by one cycle, so decision and code stay paired. G follows each decision one cycle late. The coarse step is scaled from the word one decision back, which differs from the present word by one step, so the step differs by at most 2^shift/2^17 of itself (1/128 at the top shift). A new shift takes effect two decisions later than before, in a window of 32 decisions or more, and the offset trim moves one cycle after the close of a window of 8 or more. The modulator takes a new channel one reference cycle (10 ns) later. Against lock times of 14 to 40 us these delays are small, and the figures below show no loss. The unit tests of the two loops (tests/cases/logic/ctrl_units.py) read G one edge after the last decision, scale the model's step from the word one decision back and expect the trim one edge after its window.

| Figure | Before (008b2e9) | fe32416 | 5888c04 |
|---|---|---|---|
| Worst setup slack, slow | -4.59 ns | -1.06 ns | +0.026 ns |
| Worst setup slack, fast | +1.75 ns | +3.03 ns | +3.60 ns |
| Worst hold slack, slow | +0.50 ns | +0.41 ns | +0.48 ns |
| Worst hold slack, fast | +0.106 ns | +0.108 ns | +0.106 ns |
| Route and antenna violations | 0 | 0 | 0 |
| Cells | 5,453 | 5,247 | 5,169 |
| Core area | 125,408 um² | 129,980 um² | 129,980 um² |
| Logic bench, failures of 149 | 0 | 0 | 0 |

The flow figures come from `FLOW_WORK=$PWD/build/flow bash flow/run.sh` (report 6_gincolt.rpt, read as benches/flow_report.py reads it), and the logic bench from `python3 benches/logic.py`. At 5888c04 the worst setup paths at the slow corner end at dsm.coder's sum rows (+0.03 ns on sum_row[16], from a scratch OpenSTA run on the routed netlist and its SPEF). They start at dsm.primed, whose select of acc_now fans out to every partial product, so this path is the one with the least margin left. Registering acc_now itself would take the select off it, but it moves gincolt_frac's outputs by an edge against the reference that tests/test_rtl.py checks, so it was not kept.

The model bench at ff_1v89_m40c (`signoff sim signoff/gincolt.toml model --corner ff_1v89_m40c`, schematic DTC curves in the model, extracted DTC netlist present) meets every row at 5888c04.

| Model figure at ff_1v89_m40c | Limit | Before | 5888c04 |
|---|---|---|---|
| Worst lock_time | 30 us | 23.76 us | 24.55 us (8 cases from 13.85 us) |
| Fractional spur | -42 dBc | -53.2 dBc | -53.24 dBc |
| Gain sign errors | 0 | | 0 |
| Phase margin, least | 55 deg | | 55.8 deg |
