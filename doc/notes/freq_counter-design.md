# Frequency counter

The frequency counter counts the prescaler's output pulses while the logic holds its gate high. It is a 12-bit ripple counter of TSPC toggle flops in spice/freq_counter.sp, clocked by pout through a gate that only opens or closes while pout is low. The logic clears it, opens the gate for a number of reference cycles, and reads the count once the gate has closed. The block has 240 transistors.

| Port | Direction | Meaning |
|---|---|---|
| pin | in | prescaler output pout, 40 um of wire beyond the swallow counters |
| gate | in | fc_gate from the logic, counts while high |
| clear | in | fc_clear from the logic, sets the count to 0 while high |
| count11 to count0 | out | count, count0 the lowest bit, to the logic |

The block carries 8 fF (80 um of route) on gate, clear and each count output. The wire on pin is part of spice/divider.sp.

## Use by the logic

During band search S is held at 0, so pout is the VCO frequency divided by 2 and a gate of 128 reference cycles gives 64N counts, one count for each 1.6 MHz of VCO frequency. The highest pout (2.2 GHz over 2) gives 1408 counts in 128 cycles. In lock every divider cycle holds exactly 9 pout pulses whatever the modulus, so a gate of 128 cycles gives 1152. Counts above 4095 wrap.

| Rule | Value |
|---|---|
| clear | high for one reference cycle or more, while gate is low |
| gate | rises one reference cycle or more after clear falls |
| count | settled 5 ns after gate falls, held until clear rises |

gate and clear are taken by the logic's flops on clk_ref, and the block has no timing relation to clk_ref of its own. The count is the number of rising edges of pin at which gate is high. An edge within about 100 ps of a gate edge may or may not be counted, and a gate edge never adds or loses a pulse elsewhere. With pin stopped (the VCO off) the gate's two flops are not refreshed, so the logic must clear the counter after the VCO has started.

## Design

A flop (take) samples gate on every rising edge of pin, and a second flop (hold) samples its output on the falling edge, so the enable of the clock gate moves only while pin is low. A gate edge next to a pin edge leaves take half a pin period to settle before hold samples it. The gated clock is pin AND enable, so it passes whole pulses of pin only. The cost is one pin period of latency, which moves the whole window and leaves its length unchanged.

Bit 0 toggles on every gated pulse, and bit k on every rise of the q of bit k−1. The q nodes count down from all ones, and the count outputs are the q nodes inverted, so they count up from 0. Bit 0 has the prescaler's flop sizes. The other bits have the swallow counters' sizes except in the path that a carry takes (1 um evaluation nmos and a 1.5 um output pmos), so that a carry through all of them settles in 2.9 ns at ss_1v71_85c (doc/notes/freq_counter-carry.md).

A ripple counter holds its last state for as long as the logic takes to read it, and the clock of each bit above bit 0 is left high or low by the bit below. Every node that a TSPC flop leaves floating in either clock state therefore has a keeper. q has a weak inverter from its count output. b has a weak pmos pull-up from q, and a and b have small pull-downs from the count output and from q that go through a 0.42/4 um limiter to the stage's own w node. The limiter's path exists only while the clock is high, so it draws no current while the clock is low, and it is too weak to change the outcome of an evaluation. doc/notes/freq_counter-keepers.md gives the failures that set this.

clear sets the q node of bit 0 through a pmos, and pulls the b node of every other bit low. b low sets q, and the clock of a bit is high once the bit below is cleared, so no keeper fights the clear for long.

## Testbench

benches/freq_counter.py drives the block as it sits in the loop. A tank-like differential sine (0.5 V peak a side through 150 Ohm, common mode VDD) feeds the real divider_input and prescaler, with mc held. pout carries the clock gates of the swallow counters (a kit inverter of 8/5 um) and 6 fF of wire. The reference comes from a 50 Ohm source through ref_buffer, and gate and clear come from TSPC flops on the buffered reference with the output stage of a small standard cell, as the logic's flops would give them. Each count output drives a kit inverter of 0.64/0.42 um as the logic's input.

| Run | Tank | mc | pout | Start | Gates, in reference cycles |
|---|---|---|---|---|---|
| low | 1.59 GHz | high | 530 MHz | 1016 | 2 from the start, then 3 and 4 after clears of 3 and 1 cycles |
| high | 2.21 GHz | low | 1105 MHz | 2026 | 2 from the start, then 50 after a clear of 7 cycles |

The low run is below the bottom of band 0 at every corner (1.617 GHz at ss_1v71_85c) divided by 3. The high run is just above the prescaler's 2.2 GHz divided by 2. Both pout frequencies are off a multiple of the reference, and pout moves by 0.3 of its period each reference cycle in the low run and by 0.05 in the high run. The clears are as long as they are so that three gates rise while pout is high (about 700 and 880 ps into the low run's 1890 ps period, about 220 ps into the high run's 905 ps), where a gate applied straight to the clock would add a count. A copy of the block with enable taken from gate itself gave 3 count errors at tt_1v80_27c, where the block as drawn gives none.

A carry into count11 from a clear would take 2048 pulses and 6 minutes of one core at ff_1v89_m40c (doc/notes/freq_counter-bench-time.md). Each run therefore starts from a count set by .ic a few pulses short of a carry into a high bit. The first gate of the low run carries into count10 and that of the high run into count11. The latter ends on the carry from 2047 to 2048, so settle_ns covers a ripple through every bit. The clears that follow clear the top bits, and the later gates count up from 0, to 552 in the high run. The bench checks that every bit is seen to rise and to fall across the bursts.

The count is read 5 ns after gate falls and again 0.5 ns before the next clear, and the count just before gate rises must be the start. The expected count is the start plus the rising pout edges inside the gate, with an edge within 100 ps of a gate edge allowed either way. A read outside that range, a line between 30% and 70% of VDD, a count that changes before the next clear, or a wrong start is one count error. settle_ns is the time from the fall of gate to the last change of any count output. power_mw is the block's supply power over the high run's gate of 50 cycles.

The runs use ten steps a tank cycle (25 at ff) with reltol 2e-3 and trtol 10. In a shortened high run at tt_1v80_27c the gate edges moved by at most 30 ps against pout from a run at fifty steps with the default tolerances, and every count was the same.

## Results

From `signoff sim signoff/gincolt.toml freq_counter` at each corner, on the schematic with estimated wire loads.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| settle_ns | 2.40 | 2.94 | 2.16 |
| power_mw | 0.267 | 0.240 | 0.297 |
| bench time, one core | 64 s | 56 s | 144 s |

With pin stopped after a count of 44 and the gate closed, the count and every internal node held for 100 us at ss_1v71_85c and ff_1v89_m40c, and the count for 20 us at tt_1v80_27c (design runs on the schematic, outside the bench).
