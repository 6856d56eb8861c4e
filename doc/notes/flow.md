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

The fix is in the RTL, which this work leaves alone. One way is to leave only the comparison with residue_high in the early flop's half cycle, registered at the next rising edge, and to update the window count and its tests a cycle later. The gain loop could register its scaled step one edge ahead of the add, and the coder's sum rows need less logic behind channel_frac. Each must keep the timing of decision against code that the logic bench checks. logic_setup stays on signoff/pending until then.

## Attempts

| Run | Commit | Settings | Worst setup, slow | Wall, processor time |
|---|---|---|---|---|
| 1 | 33608a5 | core utilisation 40%, density 0.60, repair of every violating endpoint after the tree and after global routing | -4.76 ns | 15.9 min, 36.1 min |
| 2 | 008b2e9 | core utilisation 35%, density 0.45, repair of the worst 5% after the tree and none after global routing | -4.59 ns | 9.8 min, 23.2 min |

Both ran on three cores while other simulations kept about six of the machine's eight cores busy. Under signoff the bench gets one core (OMP_NUM_THREADS, which nproc follows), and the same flow as run 2 took 23.4 minutes of wall time and 23.3 minutes of processor time there, with the same figures. Routing takes most of the time, 1,210 of the 1,380 processor-seconds of run 2. Pin access runs once in global routing and once in each run of the detailed router (69 to 96 s each). The router starts from about 2,300 violations, most of them met1 shorts, and clears them in six iterations, and a repair of antennas then needs a second, shorter run of the router. The 3-minute aim for CI is not met, because the block is 5,450 cells rather than the 3,000 planned.
