# Fractional path logic

The fractional path sets the divider modulus and the DTC code once every clk_ref cycle. It is a first-order 16-bit delta-sigma modulator whose accumulator also feeds the DTC coder, so that the code that delays a divider edge is the residue that the modulator left on that edge. It is written for sky130_fd_sc_hd at 100 MHz and lives in rtl/ as four modules.

| Module | Contents |
|---|---|
| gincolt_frac | reset synchroniser and DSM, the top of the path for co-simulation and synthesis |
| gincolt_reset_sync | two flops, asserted asynchronously and released on the second clk_ref edge |
| gincolt_dsm | accumulator one edge ahead, accumulator, modulus select and residue registers |
| gincolt_dtc_coder | code = (residue × gain) >> 22, clamped at 1023, over two edges |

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

The coder needs the accumulator a cycle early, so acc_next holds the value that acc takes at the next edge. At each clk_ref edge k the registers load as follows.

| Register | Loads | Used by |
|---|---|---|
| acc | acc_next (F on the first edge after reset or integer mode) | residue at the next edge |
| acc_next | (acc + F) mod 65536, from the value that acc takes at this edge | next edge |
| carry | carry of that addition | mod_s at the next edge |
| mod_s | carry (0 on the first edge after reset or integer mode) | divider cycle that starts at the next divider edge |
| coder rows | the value that acc takes at this edge times G, as two carry-save rows | code at the next edge |
| code | sum of the rows, over 2^22 | that same divider edge |
| residue | acc before this edge | gain loop |

So at every edge the code and the residue come from the same accumulator value, and mod_s is the carry of the addition that left that value. The cycle that ends at the divider edge had its modulus chosen at the edge before by the addition that left acc, so the code cancels exactly the residue of that edge. Divider edge j is early by (acc_j/65536)·Tvco, where acc_j is the accumulator after the addition that chose the modulus of the cycle ending at edge j, and the DTC delays it by code·LSB = floor(acc_j·G/2^22)·LSB, which equals the early time less a fraction of one LSB when G = 64·Tvco/LSB. The code takes G as it stood one edge before the residue was issued. A new F enters the accumulator from the second edge after it changes, except on the first edge after reset or integer mode, which takes F at once, so that with a constant F the sequence from reset is that of a plain accumulator. In integer mode the accumulator, the rows, the code and the residue are held at 0 and mod_s at 1. The mode takes effect at the next clk_ref edge, and the accumulator restarts from 0 when it is left.

The rows are the sixteen partial products reduced by 3:2 carry-save adders, six levels deep, which have no carry chain, so the one long carry of the product is the addition in the next cycle (doc/notes/rtl-ctrl-timing.md).

The gain word covers 150 to 1023 codes a VCO period. With 16-bit residue and gain the product never exceeds 1023.98 codes, so the clamp in the coder acts only when the gain word is made wider. It is kept because the gain loop may carry extra bits.

## Verification

The Icarus testbench (tests/cases/rtl/tb_frac.sv, run by tests/test_rtl.py) checks the path against a reference accumulator at every edge and against a model of the divider edges. The model places divider edges at T·Σ(18 + s) with T = G·LSB/64, delays each by the code issued for it, and requires the offset from the ideal edges at T·N to stay within one LSB. The same model run with the codes shifted one cycle early or late must spread by more than 2 LSB, which shows that the check sees a pipeline slip. Each case also checks the count of carries against floor(cycles·F/65536), an asynchronous reset in mid-cycle, the two-edge release, a change into integer mode and back, 20,000 edges of random traffic (gain steps of 1 to 128 units, random and scaled gain words, words at either end, new fractions and spells of integer mode) against the reference, and 20,000 random coder products at 16 and 18 bits of gain, one a clock edge. The reference accumulator takes G of the edge before and a new F from the second edge, as above.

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

`make -f mk/rtl.mk rtl-synth-check` reads rtl/ with read_slang and maps gincolt_frac with synth. It gives 2073 generic cells with no warning, of which 112 are flops. Mapped to sky130_fd_sc_hd at tt_025C_1v80 (dfflibmap and abc) it is 1554 cells and 11,764 um² (commit 8c5285e), against 1230 cells and 9818 um² for the single-cycle product, because the two carry-save rows add 64 flops and acc_next 16.
