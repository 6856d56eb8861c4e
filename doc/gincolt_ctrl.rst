gincolt_ctrl
============

gincolt_ctrl is the control logic of the PLL. It starts the oscillator, chooses the band, measures the VCO gain and sets the pump trim, closes the loop, trains the sign flop's offset trim and the DTC gain word, watches lock and the tank swing, and runs the delta-sigma modulator and the DTC coder. Every flop is clocked by clk_ref, the buffered 100 MHz reference. Reset is asserted asynchronously and released on the second clk_ref edge after rst_n rises (gincolt_reset_sync), and every flop has a reset value, so every output is known from the first clock edge of reset on.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Contents
   * - gincolt_ctrl
     - top: reset synchroniser, input flops, channel words, hold rule, loop multiplexers
   * - gincolt_ctrl_regs
     - register block
   * - gincolt_sequencer
     - start-up sequence, band search, VCO gain and pump trim, lock and loss of lock, tail regulation
   * - gincolt_count_window
     - freq_counter gate, clear and read, with the wide and swing flags of each window
   * - gincolt_pump_trim
     - pump trim from the counts at vlo and vhi
   * - gincolt_offset_loop
     - sign flop offset trim
   * - gincolt_gain_loop
     - sign-sign LMS on the gain word
   * - gincolt_gain_scale
     - gain word scaled by the ratio of two values of N
   * - gincolt_dsm, gincolt_dtc_coder
     - modulator and coder of the fractional path (below)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 8 8 69

   * - Port
     - Dir
     - Width
     - Meaning
   * - clk_ref
     - in
     - 1
     - reference after ref_buffer
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - reg_write, reg_addr, reg_wdata
     - in
     - 1, 5, 16
     - register write, taken at the clk_ref edge while reg_write is high
   * - reg_rdata
     - out
     - 16
     - register word at reg_addr, combinational
   * - early
     - in
     - 1
     - sign flop decision on the fb edge compared at the rising edge before
   * - wide
     - in
     - 1
     - pfd window flag on the same comparison
   * - amp_high, amp_low
     - in
     - 1, 1
     - amp_detect levels
   * - count
     - in
     - 12
     - freq_counter
   * - bias_en, vco_en, cp_en
     - out
     - 1 each
     - block enables
   * - hold
     - out
     - 2
     - filter preset: 0 none, 1 vlo, 2 vmid, 3 vhi
   * - band, amp, cp_trim, sf_trim
     - out
     - 3, 2, 2, 8
     - bank, tail current, pump trim, sign flop trim
   * - fc_gate, fc_clear
     - out
     - 1, 1
     - freq_counter gate and clear
   * - s, code
     - out
     - 2, 10
     - swallow count and DTC code
   * - locked, cal_failed
     - out
     - 1, 1
     - status, as in STATUS

Every output but reg_rdata is a flop or a multiplexer of flops with a flop select. Outputs change just after a clk_ref edge. An early or wide decision on the divider edge that carries the code issued at edge k is taken by the falling edge that follows edge k+1 and used at edge k+2.

Inputs
------

Every input from an analog block passes a flop before any decision reads it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Input
     - Taken by
     - Read by
   * - amp_high, amp_low
     - two rising-edge flops
     - tail trim, the swing flags of each count window
   * - early, wide
     - one falling-edge flop each
     - offset and gain loops, the alignment before the loop closes, the wide count of each window
   * - count
     - the count window, two edges after the gate closes, when the ripple has settled
     - band search, VCO gain, lock detection

early and wide settle within 1.5 ns of the rising edge in lock, so the falling-edge flop has half a cycle for them, and the rising-edge flops that read it form a half-cycle path, which is a timing exception for the flow. No second stage is placed on the rising edge, because it would move each decision one edge away from the residue that it judges, and the lag-one correlation changes sign for F between 16384 and 49152. The synchronised amp_high decides between another tail step and the band search, so a comparator that chatters at its threshold can no longer leave the search waiting for a count that never starts (doc/notes/rtl-ctrl-inputs.md).

Start-up sequence
-----------------

A write of 1 to MODE starts the sequence from the beginning, and the sequencer walks the states below. The state number is STATUS[3:0]. Times are at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 14 50 30

   * - State
     - Name
     - Outputs and action
     - Time
   * - 0
     - off
     - every enable low, loop open, s and code at 0
     -
   * - 1
     - bias
     - bias_en
     - 0.3 us
   * - 2
     - vco start
     - vco_en, amp = 3, hold at vmid
     - 0.7 us
   * - 3
     - tail trim
     - amp steps down while amp_high reads high at the end of a 0.2 us step
     - 0.2 to 0.6 us
   * - 4
     - band search
     - counts at vmid with s = 0 and code 0 (below)
     - 4.8 or 6.4 us
   * - 5
     - tail trim again
     - amp = 3 in the chosen band, then as state 3
     - 0.2 to 0.6 us
   * - 6
     - VCO gain
     - counts at vlo and vhi, pump trim, then the preset whose count lies nearest the target with the divider on the modulator, and the phase brought inside the pfd's window
     - 3.2 to 5.5 us
   * - 7
     - acquire
     - hold released, cp_en, modulator on s and code; count windows until one shows lock
     - 1.3 us a window, 6 windows at most
   * - 8
     - offset
     - offset loop until it reaches its finest step
     - 0.4 to 3 us
   * - 9
     - gain
     - gain loop until its step reaches 2, then 2.56 us more
     - 10.24 us at most
   * - 10
     - move
     - channel moved from its training fraction, G scaled, loop settling
     - 2.55 us
   * - 11
     - lock
     - both loops trained (STATUS[12]); background loops and tail regulation
     -
   * - 12
     - manual
     - mode 2 (below)
     -

The closed loop starts from a preset to avoid a long pull from vhi, where the gain count leaves the filter. Before it closes, the divider already runs on the modulator with the pump off, and while wide reads high, one divider cycle in every four is lengthened by a VCO cycle (s + 1) when early reads high, or shortened (s - 1, at the next cycle of modulus 19) when it reads low. The loop closes once wide has read low for three edges, or after 2 us in any case, so that it starts inside the pfd's window and seldom slips a cycle. A channel written while the sequencer is in states 4 to 11 restarts band search at once, and so does loss of lock in states 8 to 11. Loss of lock also counts in STATUS, a channel write does not. A restart drops the count window in flight, so every band of the new search is counted afresh (doc/notes/rtl-ctrl-relock.md).

Counts
------

Each count clears freq_counter for one cycle, opens fc_gate for 128 reference cycles, and reads count two edges after the gate closes. A count therefore takes 131 cycles, and with the 0.3 us preset settle ahead of it, 1.6 us. The gate window also counts the cycles in which wide was high, and notes whether amp_high or amp_low stayed high through it. Band search and the VCO gain take only the counts that they started, never a window that was running for lock detection.

Band search
-----------

While the search runs s is 0, so each prescaler pulse is two VCO cycles and the target is 64N counts, or 1179648 + F in units of 1/1024 count (1245184 at N = 19.0). Band 0 is the lowest frequency. The search counts band 4 and moves two bands toward the target, then one more, so the third count falls on band 1, 3, 5 or 7. When it falls on band 1, band 0 is counted as well. Each count is compared with the nearest so far as it arrives, which keeps every count, and the band nearest the target is chosen. On a tie the band counted first is kept.

VCO gain and pump trim
----------------------

The chosen band is counted at vlo and at vhi. The presets lie 0.6 V apart, so a gain of 64 MHz/V reads 24.576 counts. Code i sets a DC current of 240 + 80i uA, and the pump's pulses deliver about 1.17 times the charge that the DC current gives (doc/notes/model-bandwidth-range.md). The pump trim is the code whose charge gain times the measured gain lies nearest 400 uA times 64 MHz/V by ratio, which puts the 400 uA code at 21 counts. The code changes where the count is 21 over the square root of the product of two adjacent currents in units of 400 uA (19.2, 23.5 and 30.3 counts). With delta the vhi count less the vlo count, that is:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - delta (counts)
     - cp_trim
     - Pump current
   * - 0 or less
     - 2
     - 400 uA, the gain is not readable
   * - 1 to 19
     - 3
     - 480 uA
   * - 20 to 23
     - 2
     - 400 uA
   * - 24 to 30
     - 1
     - 320 uA
   * - 31 or more
     - 0
     - 240 uA

Lock and loss of lock
---------------------

Once the loop is closed every divider cycle holds exactly 9 prescaler pulses, so a window counts 1152 at every N. A window shows lock when its count is within one of 1152 and wide stayed low for all 128 cycles. It shows loss of lock when its count is off by two or more or wide was high in 8 of the 128 cycles. Windows run back to back from state 7 on.

locked follows these rules from the closing of the loop. It rises with the first window in state 7 that shows lock, which also starts the offset loop, and stays high through the training in states 8 to 10 and in state 11. A window that shows loss of lock in states 8 to 11 clears it and restarts band search, and a window that shows neither leaves it as it is. STATUS[12] (trained) is high in state 11 alone, once the offset and gain loops have finished. A VCO whose curve cannot reach the target, with the control voltage railed 1 MHz short, counts within one of 1152, and the slipping phase sets wide, so loss of lock is seen through wide. Runs of equal sign decisions are used for neither, because a residue that the gain loop cannot cancel gives runs of 50 to 70 equal decisions on a locked loop near N = 19.

In lock a window with amp_high high throughout steps the tail down by one code, and a window with amp_low high throughout steps it up by one.

Offset loop
-----------

The offset loop servoes sf_trim until early has a zero mean. A larger trim raises the flop's threshold, so too many early decisions lower the trim. The loop counts early decisions over a window and steps once a window: 8 codes over 8 decisions, 2 over 16, then 1 over 32. A reversal of direction or a balanced window moves to the next finer step, and three windows in one direction move back to the coarser one, so that the trim follows a mean that is still settling. Reaching the finest step ends state 8. The loop keeps running afterwards, and while the gain loop's step is 32 or more its steps are held at 8 codes, and at 2 codes until the gain loop reaches its fine step, because a wrong gain word spreads the offsets wide. While the gain loop weighs only the edges next to the accumulator's wrap (below), the offset loop counts only those decisions, so that the threshold sits at the median of the same edges.

Gain loop
---------

The gain loop is a sign-sign LMS on G. At each edge k+2 it takes early and the sign of residue - 32768 of the code issued at edge k (the residue is delayed by one edge, early comes from the falling-edge flop half a cycle before), and raises G when the two agree. A residue of exactly 32768 gives no step. G carries three bits below the word that the coder uses. At shift s the step is 2^s eighths of a unit, down to 1/8 of a unit at s = 0 and 2 units at the fine step (s = 4). Above the fine step it is scaled by G/16384 once G is past 16384, that is 2^(s - 17) of G, so that the coarse walk takes about as many decisions at every corner. A load other than the scaled word starts at s = 10 (G/128, 148 units at G = 19,000 and 430 units at G = 55,000), the largest step. The step halves when the net direction of a window reverses or is zero, and at s = 8 or more also when the net is under an eighth of the window's decisions. It doubles after three windows in one direction. The halving on a small net keeps random windows near the trained word from doubling the step again, which carried G up to 2.8% past it at ss (N = 18.2). A window holds 32 decisions or more and closes where the residue rises through its middle, so that a slow residue is weighed over whole periods (32 cycles at the training fraction, 100 at N = 18.99). State 9 counts the gain as trained 2.56 us after the step first reaches 2 units, and ends 10.24 us after it began in any case. In lock the step never grows past 2 units. G starts at 18000, below the word that any corner trains to, so that training raises the codes from below. At ss the largest code issued before lock is 319 on the drawn DTC's curve, 2.5 codes past one VCO period at N = 18.2 and within the 321 codes (one period at 1.82 GHz and 2%) over which the DTC's cycle budget is checked. The lowest word that a channel uses at ss is about 19,160 (N = 18.998 on the drawn DTC's curve), so the start leaves 6% for a longer LSB. At ff the word must walk up to about 55,400 (N = 18.2).

A channel with min(F, 65536 - F) from 600 to 2047 trains in place on a residue of 32 to 109 cycles, near the loop's bandwidth. The loop absorbs the step that a gain error leaves at the accumulator's wrap within about 20 cycles, and over the rest of the period the sign decisions follow the DTC's bow and the loop's own tracking, which would hold G 1% to 2% low at N = 18.99. On such a channel the loop takes only the decisions whose residue has its three top bits all 0 or all 1 (the outer eighth of the range on either side of the wrap), and each of them moves G by four times the step, so that G moves as fast a cycle as with every decision. The rule is sketched below for a gain word that is too small.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Residue of the code at edge k
     - early at edge k+2
     - Step at 2 units
     - Channel
   * - 0xE000 or more
     - 1
     - G + 8
     - min(F, 65536 - F) from 600 to 2047
   * - below 0x2000
     - 0
     - G + 8
     - min(F, 65536 - F) from 600 to 2047
   * - 0x2000 to 0xDFFF
     - either
     - none
     - min(F, 65536 - F) from 600 to 2047
   * - any but 0x8000
     - as above
     - G + 2
     - every other fractional channel, and the training fraction

The gain loop is held while min(F, 65536 - F) < 600, a residue period above 1.09 us, because the PLL follows slower residues and the correlation then changes sign. Every channel with min(F, 65536 - F) < 2048 is trained first at the fraction with min(F, 65536 - F) = 2048 on its own side (F = 63488 near N = 19), in the same band, and then moved to its own F with G scaled by the ratio of the two values of N (rounded, in gincolt_gain_scale). A channel of 600 or more trains on in place at the fine step after the move. A held channel keeps the scaled word and both loops stop. N = 19.0 runs as integer 19 with the DTC at code 0 and skips both loops. Training near N = 19 at the fraction 2048 away is what lets the large starting errors of the corners (the gain word ranges from about 22,000 to 56,000 between the slow and fast DTC) converge in time. A residue with a 1 us period correlates too weakly to pull G that far.

Calibration failure
-------------------

A loop that asks for a step beyond the end of its word (sf_trim at 0 or 255, G at 0 or 65535 with its fraction bits, a scaled G above 65535) sets cal_failed. The sequencer then goes on to lock as usual, with no restart. Outside state 11, G stays at the end that it asked past until it is loaded again, so that a channel trained at its training fraction is moved with G scaled from that end (doc/notes/rtl-ctrl-gain-end.md). In state 11 it can leave the end again to follow a drift back. cal_failed clears on a mode write and when band search starts again.

Register map
------------

Words are 16 bits at reg_addr[4:0]. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 66

   * - Addr
     - Name
     - Access
     - Contents
   * - 0x00
     - CHANNEL_INT
     - rw
     - integer part of N, 18 or 19. A write commits {CHANNEL_INT, CHANNEL_FRAC} as the running channel, and restarts band search while the sequencer is in states 4 to 11. Refused unless the word is 18 with the pending fraction at 13107 or more, or 19 with the pending fraction at 0. Reads the running integer part. Reset: 18
   * - 0x01
     - CHANNEL_FRAC
     - rw
     - fraction F of N = 18 + F/65536, pending until CHANNEL_INT is written. Reset: 39322 (N = 18.6), also the running fraction
   * - 0x02
     - MODE
     - rw
     - 0 off, 1 run (cold start of the sequencer), 2 run on the overrides. Any other word is refused. Reset: 0
   * - 0x03
     - OVERRIDE_BAND
     - rw
     - [2:0] band. Reset: 4
   * - 0x04
     - OVERRIDE_TRIM
     - rw
     - [1:0] amp, [3:2] cp_trim, [15:8] sf_trim. Reset: amp 3, cp_trim 2, sf_trim 128
   * - 0x05
     - OVERRIDE_GAIN
     - rw
     - [15:0] gain word G. Reset: 18000
   * - 0x06
     - OVERRIDE_HOLD
     - rw
     - [1:0] filter hold, [2] gain loop held, [3] offset loop held. Reset: 0
   * - 0x07
     - ERROR_CLEAR
     - wo
     - any write clears STATUS[6] and STATUS[7]. Reads 0
   * - 0x08
     - STATUS
     - ro
     - [3:0] sequencer state, [4] locked (from the closing of the loop), [5] calibration failed, [6] write refused (sticky), [7] lock lost (sticky), [11:8] restarts of band search after loss of lock, saturating at 15, [12] trained (offset and gain loops finished, state 11)
   * - 0x09
     - STATUS_TRIM
     - ro
     - [2:0] band, [4:3] amp, [6:5] cp_trim, [15:8] sf_trim
   * - 0x0A
     - STATUS_GAIN
     - ro
     - [15:0] G
   * - 0x0B
     - STATUS_COUNT
     - ro
     - [11:0] last count of freq_counter
   * - 0x0C to 0x1F
     -
     -
     - unused, read 0

A write to a read-only or unused address, of an unknown mode, or of a channel outside 18.2 to 19.0 is refused. It sets STATUS[6] and changes nothing else, so the running channel, the mode and the loops are kept. A write to CHANNEL_FRAC is always taken, because it only changes the pending fraction.

Mode 2
------

A write of 2 to MODE runs states 1 and 2 and then stays in state 12. band, amp and cp_trim follow their override fields and hold follows OVERRIDE_HOLD[1:0]. With hold at 0 the pump is on and the modulator drives s and code, otherwise the loop is open with s and code at 0. The offset loop and the gain loop start from the override words, which a write reloads, and run at their own steps unless OVERRIDE_HOLD[3] or [2] holds them. The gain loop obeys the hold rule above and no channel is trained elsewhere. Count windows run back to back and locked follows them, but loss of lock starts nothing.

Fractional path
---------------

At reference edge k the logic sets the swallow count for the divider cycle that starts at the next divider edge, and the DTC code for that same divider edge. The code for a divider edge comes from the accumulator as it stood after the addition that chose the modulus of the cycle ending at that edge. The code is acc·G/2^22, saturated at 1023, with the 16-bit gain word G = 64·Tvco/LSB.

No multiplier lies between the gain word and the code within one cycle. The accumulator runs one edge ahead of the residue, the coder reduces the sixteen partial products of that accumulator and G to two rows in carry-save adders and registers them, and the next edge adds the two rows into the code. The code issued at edge k+1 is therefore the residue issued with it times G as G stood before edge k, and nothing is carried from edge to edge that could drift from acc·G. The rows and the code are cleared at reset and in integer mode. A new F enters the accumulator from the second edge after it changes, except in the first addition after reset or integer mode, which takes F at once, so that from reset s and code follow the same sequence as an accumulator without the extra stage. doc/notes/rtl-frac.md describes the modulator and the coder, and doc/notes/rtl-cosim.md their use in the transistor decks.

Verification
------------

The logic bench (benches/logic.py, the logic bench of signoff/gincolt.toml) runs gincolt_ctrl in Icarus through cocotb around the edge-by-edge plant (model/plant.py, with its noise on and a fixed seed), one reference cycle a step, through model/cosim.py. Inputs are written 2 ns after each rising edge of clk_ref, so that early and wide are in place for the falling edge that takes them. Its cases run on the parameter sets of the three corners that the model bench measured on the schematic (tests/cases/model_params_*.json), and a missing or garbled set fails the bench. A case fails when any of its checks fails. Times after lock count from the first cycle with locked high in state 11, once both loops have trained. On every edge of every case the code is compared with the modulator's residue times the gain word of two edges before, over 2^22 (0 while the loop is open), and a single difference fails the case.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cases
     - Checks
   * - cold start at N = 18.2, 18.37, 18.6, 18.99, 18.993, 18.998, 18.999, 19.0 on each set
     - locked at the end with no restart and no calibration failure, the offset within 5 ps of its settled mean within 30 us of the mode write, the band nearest the target at vmid, G within 1% of 64·Tvco/LSB, with the LSB fitted over the codes that the channel uses (doc/notes/rtl-ctrl-gain-reference.md), locked high from the first window that shows lock to the end and ahead of trained (together at N = 19.0)
   * - band edges, seven a set, the target 2.5 MHz either side of the point between two bands (curves moved by a frequency offset)
     - the band on the target's side
   * - end bands at their own centres and 20 MHz beyond
     - band 0 (after the fourth count) and band 7
   * - closed-loop count at N = 18.6
     - every count in lock within one of 1152
   * - DTC at 0.45 of its gain at N = 18.37, 18.99, 18.993
     - locked, calibration failure reported, no loss of lock, G at its end
   * - N = 18.999 on ff, N = 18.9945 with G starting 10% low
     - the cold-start checks, G never at an end, and G still over the last 10 us
   * - min(F, 65536 - F) = 600 with the DTC's gain stepped 1% up and 1% down 2 us after lock, and 599 with it stepped up, on each set
     - locked, G within 0.4% of 64·Tvco/LSB on the stepped curve at 600 (doc/notes/rtl-ctrl-gain-reference.md), G never moving after lock at 599
   * - mode 2 at min(F, 65536 - F) = 600 with G started 3% either side of its word, on each set
     - locked in state 12, G never at an end and within 1% of 64·Tvco/LSB
   * - pump lock point 10 ps below the lowest threshold of the trim
     - locked, calibration failure reported, sf_trim at 0
   * - swing 15% up 1 us after lock, on each set
     - the tail stepped down until the swing lies below amp_detect's upper threshold
   * - every band 1 MHz short of N = 18.2 with the control voltage railed, from cold and after lock
     - lock never reported (from cold), loss of lock reported and band search restarted
   * - ten refused writes after lock, with and without ERROR_CLEAR
     - refusal flag, channel and mode kept, no loss of lock
   * - channel write after lock, N = 18.37 to 18.6
     - band search runs again, lock on the new channel within 30 us of the write
   * - mode 2 on the override words
     - locked in state 12 on the override band, tail and pump trim, G trained
   * - a 30 MHz frequency kick for 40 cycles 2 us after lock at N = 18.2, on each set
     - one loss of lock and one restart, then lock in the nearest band within 30 us of the kick
   * - amp_high driven at random times off the clock's edges through the first tail trim at N = 18.37, on each set
     - every tail decision follows amp_high as it stood two rising edges before, the trim ends within four steps, and the cold-start checks
   * - the closed-loop count held at 1150 or 1154 from the closing of the loop, and from 2 us after lock, at N = 18.37 on each set
     - lock never reported and the acquisition given up at least once (from the closing), or locked cleared within two windows, loss of lock reported and lock never reported again (after lock)
   * - wide held high for 7 or 8 cycles of one window 2 us after lock at N = 18.37, on each set
     - 7 cycles: still locked throughout with no loss of lock, 8 cycles: loss of lock reported and locked cleared within two windows
   * - swing down to 0.45 of its value 1 us after lock, on each set
     - the tail stepped up until the swing lies above amp_detect's lower threshold (or at tail 3), and below the upper one
   * - the DTC 2% long and 2% short at F = 32768 (N = 18.5) and N = 18.37, on each set
     - the cold-start checks, with G within 1% of the word that the scaled DTC needs

The reset test (tests/cases/rtl/tb_ctrl_reset.sv, also run by the bench) holds rst_n low from time zero, checks every output for x or z at every clock from the first edge in reset through 6000 cycles of a cold start with random inputs and register traffic, and checks the reset values when reset is asserted again between edges. For its first 4500 cycles the count lies within one of 1152 and wide is rare, so the traffic reaches the offset, gain and lock states (8, 9 and 11), and the test fails if any of them is never reached. After that every input runs wild. unknown_outputs counts the output ports ever seen unknown. tests/test_ctrl.py tests the pump trim rule, the gain loop's sign, pipeline and ends, its rule for the edges next to the wrap in both directions, the offset loop's direction, ends and take input, the gain scaling, the hold rule, the band choice, the register refusals and the mode writes in cocotb with known answers, and tests/test_logic.py tests the lock-time measure, the bench's inputs, the gain word's reference on bowed DTC curves, the checks at the hold threshold and those of the relock, wide, held-count and chatter cases on made-up runs, and the code check's known answers. tests/test_rtl.py runs tests/cases/rtl/tb_frac.sv, which compares s, code and residue with a reference accumulator on every edge, through 20,000 edges of random gain steps of 1 to 128 units, loaded and scaled gain words, words at either end, new fractions and spells of integer mode, with the accumulator wrapping throughout. Every case that pins a rule fails on a copy of the RTL with that rule broken (doc/notes/rtl-ctrl-mutants.md).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run (`signoff sim signoff/gincolt.toml logic` at commit 8c5285e, RTL around the model on the measured parameter sets, plant noise on)
     - Result
   * - logic bench, 148 cases and the reset test
     - 149 passed, 0 failed, unknown_outputs 0
   * - lock time of the cold starts
     - 13.07 us (N = 19.0, typical) to 27.63 us (N = 18.998, ff); 16.39 us at N = 18.37 typical
   * - relock after the frequency kick
     - 14.3 to 14.8 us after the kick, one restart on each set
   * - code against acc·G/2^22
     - no difference on any edge of any case
   * - co-simulation speed and run time
     - 1,730 reference cycles a second, plant included, and 4.1 minutes of one core for the whole bench

Lock time is measured from the edge that takes the mode write to the first cycle after which every offset (fb minus ref) stays within 5 ps of the mean of the last 2 us. A run whose last 2 us do not stay within 5 ps of their own mean has not settled.

Synthesis
---------

`make -f mk/rtl.mk ctrl-synth-check` reads rtl/ with read_slang and runs synth with gincolt_ctrl on top and check -assert, which passes with no warning (no latch, loop or multiple driver). Mapped to sky130_fd_sc_hd at tt_025C_1v80 (dfflibmap and abc) it is 4609 cells and 37,106 um², 557 of them flops, two of those on the falling edge (commit 8c5285e). That is 54% over the 3,000 cells planned. Against the single-cycle product of commit 0921d62 it grew by 452 cells and 73 flops, most of them the coder's two registered rows. doc/notes/rtl-ctrl-timing.md gives the long paths before layout.
