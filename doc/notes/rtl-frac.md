# Fractional path logic

The fractional path sets the divider modulus and the DTC code once every clk_ref cycle. It is a first-order 16-bit delta-sigma modulator whose accumulator also feeds the DTC coder, so that the code that delays a divider edge is the residue that the modulator left on that edge. It is written for sky130_fd_sc_hd at 100 MHz and lives in rtl/ as four modules.

| Module | Contents |
|---|---|
| gincolt_frac | reset synchroniser and DSM, the top of the path for co-simulation and synthesis |
| gincolt_reset_sync | two flops, asserted asynchronously and released on the second clk_ref edge |
| gincolt_dsm | accumulator, modulus select, code and residue registers |
| gincolt_dtc_coder | code = (residue × gain) >> 22, clamped at 1023 |

## Ports of gincolt_frac

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference after the ref buffer |
| rst_n | in | 1 | asynchronous reset, active low |
| frac | in | 16 | F, with N = 18 + F/65536 |
| integer_mode | in | 1 | N = 19.0: s held at 1 with a zero residue |
| gain | in | 16 | G = 64·Tvco/LSB |
| mod_s | out | 2 | swallow count to the counters (0 or 1 here, never 2) |
| code | out | 10 | DTC code |
| residue | out | 16 | accumulator value that the code was made from, for the gain loop |

Every output is a flop, and every flop is 0 in reset.

## Pipeline

At each clk_ref edge k the registers load as follows.

| Register | Loads | Used by |
|---|---|---|
| acc | (acc + F) mod 65536 | next edge |
| mod_s | carry of acc + F | divider cycle that starts at the next divider edge |
| code | coder(acc), acc before this edge's addition | that same divider edge |
| residue | acc before this edge's addition | gain loop |

The cycle that ends at that divider edge had its modulus chosen at edge k-1 by the addition that left acc, so the code cancels exactly the residue of that edge. Divider edge j is early by (acc_j/65536)·Tvco, where acc_j is the accumulator after the addition that chose the modulus of the cycle ending at edge j, and the DTC delays it by code·LSB = floor(acc_j·G/2^22)·LSB, which equals the early time less a fraction of one LSB when G = 64·Tvco/LSB. In integer mode the accumulator, the code and the residue are held at 0 and mod_s at 1. The mode takes effect at the next clk_ref edge, and the accumulator restarts from 0 when it is left.

The gain word covers 150 to 1023 codes a VCO period. With 16-bit residue and gain the product never exceeds 1023.98 codes, so the clamp in the coder acts only when the gain word is made wider. It is kept because the gain loop may carry extra bits.

## Verification

The Icarus testbench (tests/cases/rtl/tb_frac.sv, run by tests/test_rtl.py) checks the path against a reference accumulator at every edge and against a model of the divider edges. The model places divider edges at T·Σ(18 + s) with T = G·LSB/64, delays each by the code issued for it, and requires the offset from the ideal edges at T·N to stay within one LSB. The same model run with the codes shifted one cycle early or late must spread by more than 2 LSB, which shows that the check sees a pipeline slip. Each case also checks the count of carries against floor(cycles·F/65536), an asynchronous reset in mid-cycle, the two-edge release, a change into integer mode and back, and 20,000 random coder products at 16 and 18 bits of gain.

| Case | F | G | Cycles | Edge spread (LSB) | Misaligned spread (LSB) | Mean s |
|---|---|---|---|---|---|---|
| N = 18.37 | 24248 | 34839 | 8192 | 1.000 | 545 | 0.369995 |
| N = 18.2 | 13107 | 35165 | 8192 | 1.000 | 550 | 0.199951 |
| N = 18.999 | 65470 | 33686 | 8192 | 0.997 | 527 | 0.998901 |
| N = 18.01 | 655 | 35536 | 8192 | 1.000 | 556 | 0.009888 |
| N = 18.37, G at full scale | 24248 | 65535 | 4096 | 1.000 | | |
| N = 19.0, integer mode | 0 | 33684 | 4096 | 0 | | 1 |

The spreads just under 1 LSB are the floor of the coder. Icarus 13.0 returned 1 from $isunknown on fully known buses when it was called in a check task nested in another automatic task, so the testbench tests for unknown bits with a reduction XOR compared by ===.

## Synthesis

`make -f mk/rtl.mk rtl-synth-check` reads rtl/ with read_slang and maps gincolt_frac with synth. It gives 1673 generic cells with no warning, of which 45 are flops. Mapped to sky130_fd_sc_hd at tt_025C_1v80 (dfflibmap and abc) it is 1230 cells and 9818 um², most of it the 16 × 16 multiplier of the coder. That is a large share of the 3,000 cells planned for gincolt_ctrl. If the budget is short, the product can be carried as a register instead. It grows by F·G at each edge and drops by 65536·G on a carry, and a gain-loop step of a power of two changes it by a shifted residue, so a multiply is needed only when F is written.
