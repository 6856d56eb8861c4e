Gincolt datasheet
=================

Gincolt is a fractional-N local-oscillator PLL for the frequency synthesizer of a SKY130 transceiver. It makes 1.82 to 1.90 GHz from a 100 MHz CMOS reference at 1.8 V ± 5% and -40 to 85 C. A first-order 16-bit delta-sigma modulator sets N = 18 + F/65536 between 18.2 and 19.0, and a 10-bit DTC on the divider edge delays each edge by the modulator's residue before the phase detector sees it. The DTC's gain is trained in the background by a sign-sign LMS loop that reads a bang-bang sign flop on the same edge. The oscillator is the gm-boosted differential gate-to-source feedback Colpitts VCO of Hong and Lee, ported to 1.8 V.

The analog blocks are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, joined in gincolt_analog (spice/gincolt_analog.sp). The logic, gincolt_ctrl, is SystemVerilog for sky130_fd_sc_hd and runs on the buffered reference. The DTC is drawn (layout/dtc.tcl), and every bench that simulates it uses the extraction of its layout. Every measured figure here comes from the schematic, simulated with junction areas and estimated wire loads, from the extracted DTC, or from the edge-by-edge model on parameters measured on those, and each one says which.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Value
   * - Output
     - 1.82 to 1.90 GHz, differential CML on lo_p and lo_n
   * - Reference
     - 100 MHz CMOS with a duty cycle of 31 to 52%, through a 50 Ohm line
   * - Division ratio
     - N = 18 + F/65536 from 18.2 to 19.0, and integer 19 at N = 19.0
   * - Charge pump
     - 400 uA nominal, 2-bit trim
   * - Loop filter
     - R1 4.9 kOhm, C1 135 pF, C2 6.8 pF, with the varactors' 1.7 to 2.0 pF beside it on vctrl
   * - Control window
     - 0.40 to 1.30 V
   * - Oscillator
     - eight bands, band 0 lowest, and a 2-bit tail trim
   * - DTC
     - 10 bits, switched load
   * - Logic clock
     - the buffered reference (ref, clk_ref of gincolt_ctrl)

The filter was sized by hand calculation for a bandwidth (the open loop's unity-gain crossover) of 1.00 MHz and a phase margin of 62.6 deg at the nominal loop gain (400 uA and 64 MHz/V), with its zero at 0.24 MHz and its pole at 4.1 MHz. The model's bandwidth and phase margin over N and the corners are in the results.

Interface
---------

gincolt_analog holds every analog block. Logic levels are 0 and vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.8 V ± 5%
   * - ref_in
     - in
     - 100 MHz CMOS reference from the crystal oscillator
   * - en
     - in
     - enables the bias block and the VCO core. While it is low every bias output is off and the core's tail gate is held at vss.
   * - cp_en
     - in
     - steers the pump currents into the filter while high. While it is low both currents flow into the pump's dummy branch, and the mirrors stay biased.
   * - band2, band1, band0
     - in
     - VCO band, band 0 lowest in frequency
   * - amp1, amp0
     - in
     - VCO tail code, 3 is the full tail and lower codes lower it
   * - cp_trim1, cp_trim0
     - in
     - pump current 240, 320, 400 or 480 uA for 00 to 11 (at typical, since the current follows VDD/Rref)
   * - hold1, hold0
     - in
     - 00 releases the filter, 01, 10 and 11 hold the top of C1 at vlo, vmid or vhi
   * - s1, s0
     - in
     - swallow count S = 2·s1 + s0 from 0 to 2, for a divider cycle of 18 + S VCO cycles (3 is read as 2)
   * - code9 to code0
     - in
     - DTC code, a higher code delays fb more
   * - sf_trim7 to sf_trim0
     - in
     - sign flop offset trim, 128 is the centre and a higher code moves the threshold later
   * - fc_gate, fc_clear
     - in
     - frequency counter gate (counts while high) and clear (count 0 while high)
   * - ref
     - out
     - buffered reference, the clock of the logic
   * - early
     - out
     - sign flop decision, asserted when fb rose before the flop's threshold
   * - wide
     - out
     - phase window flag of the pfd, asserted when the edge offset is beyond about 1 ns
   * - amp_high, amp_low
     - out
     - amplitude detector, asserted while the tank swing is above the upper threshold or below the lower one
   * - count11 to count0
     - out
     - frequency counter, count0 the lowest bit
   * - lo_p, lo_n
     - out
     - LO output, specified into 150 fF a side
   * - vctrl
     - out
     - control voltage, for observation only
   * - div_out, fb, pout
     - out
     - divider output, DTC output and prescaler output, for observation only
   * - tank_p, tank_n
     - out
     - tank nodes, for observation only, since any load detunes the oscillator

The logic drives every input from hold1 to fc_clear and reads every output from early to count0, and the ports of gincolt_ctrl carry the same names as buses. ref is its clk_ref. gincolt_analog has a single en, while gincolt_ctrl has bias_en and vco_en. No netlist yet joins the two levels.

Timing of the logic's signals
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The logic is planned to change its outputs 1 to 2 ns after a rising edge of ref (the transistor decks run it with 1.5 ns). The blocks take them as below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Signal
     - Rule
   * - s1, s0
     - taken by the counters 1.9 to 2.3 ns before the div_out edge that starts the cycle they set, and ignored at every other time. A change 1 to 2 ns after the ref edge leaves at least 3.6 ns of set-up and 1.8 ns of hold.
   * - code9 to code0
     - must be settled when div_out rises and must not change until the DTC has reset its ramp, a few hundred picoseconds after fb rises, because a plate switched off under a high ramp is driven below vss. In lock fb rises close to the ref edge, so a change 1 to 2 ns after that edge is safe.
   * - sf_trim7 to sf_trim0
     - settles within one reference cycle. The trim set 1.5 ns after a ref edge holds for the decision at the next one.
   * - early
     - made at each ref edge and held by the flop's latch until the next. The logic samples the decision on the divider edge that carries the code of edge k at edge k+2.
   * - wide
     - asserted from about 1.5 ns after the edge that set the pulse until the next sample, one reference cycle later. It is undefined while the reference is stopped.
   * - hold1, hold0
     - cp_en must be low while hold is not 00.
   * - fc_clear
     - high for one reference cycle or more while fc_gate is low. The counter must be cleared after the VCO has started, because its gate flops are not refreshed while pout is stopped.
   * - fc_gate
     - rises one reference cycle or more after fc_clear falls. A pout edge within about 100 ps of a gate edge may or may not be counted.
   * - count11 to count0
     - settled 5 ns after fc_gate falls and held until fc_clear rises. Counts above 4095 wrap.
   * - amp_high, amp_low
     - levels. The logic acts on a level that holds for a whole step of its tail trim or a whole count window.

Operation
---------

A write of 1 to the logic's MODE register starts the PLL from cold. The logic enables the bias and the VCO with the full tail, lowers the tail code until amp_high falls, and searches the band with the filter held at vmid and S held at 0, counting prescaler pulses over 128 reference cycles (1.6 MHz of VCO frequency a count). It sets the tail again in the chosen band, counts the band at vlo and vhi to measure the VCO gain and picks the pump trim from it. It then closes the loop from the preset nearest the target, trains the sign flop's trim to the pump's lock point and the DTC's gain word, and reports lock. In lock it watches the count and wide for loss of lock, which restarts the band search, and steps the tail one code whenever amp_high or amp_low holds for a whole count window, so that a part that cools while locked keeps its swing. doc/gincolt_ctrl.rst gives the states, their times, the band search, the lock and loss-of-lock rules, the loops and the register map.

At reference edge k the logic sets the swallow count of the divider cycle that starts at the next divider edge, and the DTC code of that same edge, code = acc·G/2^22, from the accumulator that left the edge early. The gain word G = 64·Tvco/LSB covers 150 to 1023 codes a VCO period. The gain loop is held for channels whose residue period is longer than 1.09 us (min(F, 65536 - F) < 600), and a channel with min(F, 65536 - F) < 2048 is trained first at the fraction 2048 from its own end of the range (F = 63488 near N = 19) and then moved with G scaled by the ratio of N. N = 19.0 runs as integer 19 with the DTC at code 0.

Blocks
------

Bias
^^^^

The bias block is a beta multiplier (10 uA a branch, k = 4, 8.5 kOhm) with a start-up kick that pulls the pfet gate line low until the nfet line is up, so the mirrors settle from above. It gives ib_vco (100 uA), ib_buf (50 uA), ib_det (50 uA, for amp_detect) and ib_amp (20 uA, for the pump's replica amplifier). Its current rises with absolute temperature and falls with the res_high_po sheet resistance, which cancel at the three corners because the slow corner is hot with high resistance.

The pump reference ib_cp (20 uA) is 17/36 of VDD across 42.5 kOhm of res_high_po of the same width as R1, so the pump current times R1 follows VDD alone, while the pump current itself moves with the supply and the resistor corner. The presets vlo, vmid and vhi are buffered taps at 11/36, 17/36 and 23/36 of VDD (0.55, 0.85 and 1.15 V at 1.8 V). They scale with the supply like the pump reference, so the supply ratio cancels in the VCO gain that the logic measures between vlo and vhi and the pump trim that it picks. Each preset is a two-stage follower whose sink gate follows the first stage through a capacitor, so that it can sink milliamps while a preset takes the filter and then returns to its idle current.

At the crossings of the ranges, which lie outside the three corners, the bias currents move by -34% to +55%, and slow process at -40 C misses the start-up and preset-settle rows (bias bench runs on the schematic outside CI, doc/notes/bias-corners.md).

Reference buffer
^^^^^^^^^^^^^^^^

ref_buffer is two inverters. The first is small for the 50 Ohm line from the crystal oscillator, and the second drives the pfd, the sign flop, the logic and 200 um of route.

Phase detector
^^^^^^^^^^^^^^

The pfd has its own flops behind an inverter pair on each input, so both flops see the same sharp edge whatever the input slope. Part of the reset delay is a res_high_po into a gate capacitance, which spreads less over the corners than gate delay, and the reset gates are wide to keep the rest of the delay short. The output inverters are skewed so that the charge of the up and down pulses balances at typical.

wide is made by two true single-phase flops. One samples up on a delayed copy of ref, and the other samples dn on a delayed copy of fb. In lock both pulses have ended long before the sample. Each delay line is four inverters with two res_high_po into nfet gate capacitances. The flops are dynamic and are refreshed every reference cycle.

Charge pump
^^^^^^^^^^^

The pump copies ib_cp into a fixed 24 uA and trim legs of 8 and 16 uA, and mirrors their sum ten to one into the up and down sources. The mirrors stay biased whatever cp_en is, and cp_en gates the four steering drives, so the pump starts within one gate delay when the loop closes. Steering switches are 16 um on both sides, so that the four drives carry one gate load.

A replica amplifier holds the dummy branch at vctrl, so that no charge is shared when the switches move the current. It has complementary input pairs (16/0.5 um, 20 uA tails) summed into one high-impedance node, so that one pair keeps the gain at either end of the control window, and a class A output stage that takes the up and down mismatch of the dummy branch. In a DC sweep of the schematic with both currents in the dummy branch, the dummy node stays within 2.7 mV of vctrl from 0.40 to 1.30 V at every corner. The amplifier draws about 180 uA.

The down current is set against the up current by a replica loop, after "Charge pump with perfect current matching characteristics in phase-locked loops" (Electronics Letters, 2000). A replica branch, an always-on copy of the up source, the down sink and their switches at a tenth of their size, carries the pump's current through its middle node. A transconductor compares that node with vctrl and steers a trim current into the down sinks' diode, so that the pump's and the replica's down currents move together and equal the up current at whatever vctrl the loop locks to. The diode keeps the sink gates at low impedance, and a 3 pF capacitor on the replica's node makes the loop's dominant pole. The transconductor has an nfet and a pfet input pair, so that it keeps its gain over the window, and each pair's tail is a fixed share of the down mirror's current that follows the trim. Above the window only the nfet pair is left, so the down current can fall by at most 20% when vctrl leaves the up source's compliance and the pull-down stays alive. The pump, its replica loop and the dummy-node amplifier draw 0.82 mA at typical with trim 11.

The pump bench measures the following on the schematic (commit c5bd9b4, ``signoff sim signoff/gincolt.toml pump --corner C --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_85c
     - ff_1v89_m40c
   * - Up and down current at vctrl 0.85 V, code 10
     - 388.8, 389.5 uA
     - 316.7, 317.5 uA
     - 487.1, 487.9 uA
   * - Worst up and down mismatch, 0.40 to 1.30 V, every trim
     - 0.26%
     - 0.35%
     - 0.32%
   * - Replica loop DC gain, lowest of 0.40, 0.85 and 1.30 V and every trim
     - 33.8 dB
     - 25.1 dB
     - 34.7 dB
   * - Replica loop phase margin, worst of the same points
     - 65.3 deg
     - 68.1 deg
     - 64.6 deg
   * - Down current at vctrl 1.5 V against 0.85 V, lowest trim
     - 97.2%
     - 95.3%
     - 98.1%
   * - Recovery after vctrl is released from 1.5 V
     - 180 ns
     - 250 ns
     - 130 ns
   * - Recovery after en rises, and after a trim step 00 to 11 either way
     - 0 ns, 40 ns
     - 0 ns, 50 ns
     - 0 ns, 30 ns

The DC gain misses its 30 dB at ss_1v71_85c with vctrl at 1.30 V and trim 11 (25.1 dB, and 30.1 dB at trim 10), where the up source of the replica reaches the end of its compliance at 1.71 V and the replica node loses its output resistance. The mismatch there is still 0.35%.

The static phase error is read with fb from the drawn DTC as gincolt_analog wires it: the DTC's extracted netlist with its in from copies of the counters' buffer and output stage and its code lines at code 0, the sign flop and 5 fF of wire on fb, and ref from ref_buffer loaded by the pfd, the sign flop, the DTC's ref input and the logic's clock pin (benches/static_phase.py, which the pump bench runs for its row). With 16 mismatch samples at pump code 10, taken as the worse side of the mean plus or minus three sigma, it is at most 28.6 ps at tt_1v80_27c, 29.8 ps at ss_1v71_85c and 31.4 ps at ff_1v89_m40c, each on the early side at 1.25 V, and at most 28.7 ps on the late side (ss_1v71_85c, 0.45 V) (clean-clone CI run at commit 8e03822, extracted DTC and schematic of the rest). The mean falls by 22 to 25 ps from 0.45 to 1.25 V at every corner, the pump's own drift over vctrl. At the pump codes that the trim rule picks, without mismatch, the static_phase bench reads 12.5 to -18.8 ps over the three corners and voltages. The pump bench's pulse, ripple and recovery decks drive fb through an inverter pair, placed at that deck's own zero-charge point.

Loop filter
^^^^^^^^^^^

R1 is res_high_po 1.41 um wide, C1 is 75 MIM cells and C2 is 4. The VCO's varactor slices add 1.7 to 2.0 pF on vctrl at the reference rate (model bench), so C2 and the varactors make up the planned 8.5 pF. A hold applies its preset to the top of C1 through two transmission gates in series, so vctrl follows through R1 with the R1·C2 time constant (about 42 ns with the varactors). The gates are sized so that a 0.85 V preset step on C1 settles to 2% in the 0.3 us that the logic allows before a count.

Oscillator
^^^^^^^^^^

The vco level (spice/vco.sp) holds the coil, vco_core, amp_detect and cml_buffer with their wire loads.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Direction
     - Use
   * - vctrl
     - in
     - control voltage, frequency rises with vctrl
   * - band2, band1, band0
     - in
     - bank code
   * - amp1, amp0
     - in
     - tail code
   * - ib_vco, ib_buf, ib_det
     - in
     - 100, 50 and 50 uA from the bias block into diodes in vco_core, cml_buffer and amp_detect
   * - en
     - in
     - low stops the core by pulling the tail gate to vss
   * - tank_p, tank_n
     - out
     - tank, for the divider input
   * - lo_p, lo_n
     - out
     - LO output
   * - amp_high, amp_low
     - out
     - amp_detect levels, to the logic

The coil is a pi model of 2.4 nH differential with a Q of 11 at 1.86 GHz and 27 C, whose series resistance has aluminium's temperature coefficient (Q of 9.0 at 85 C and 14.9 at -40 C). It stays outside every block.

The tail M0 is split into a fixed 24 units of 10/1 um and segments of 10, 20 and 22 units, each switched by a small nfet in its gate line.

.. list-table::
   :header-rows: 1

   * - amp
     - Units
     - Tail at typical, by unit count
   * - 0
     - 24
     - 2.5 mA
   * - 1
     - 34
     - 3.6 mA
   * - 2
     - 54
     - 5.7 mA
   * - 3
     - 76
     - 8.0 mA

The varactor is built of nfet_01v8 slices (5/0.5 um fingers, source and drain on vctrl) whose gates are coupled to the tank through MIM capacitors and biased through 100 kOhm from a 10 uA res_high_po string. Two slices sit at 0.9 V, one at 1.3 V and three at vdd, because the body effect keeps each slice's transition near vctrl = Vbias - 0.85 V and the top of the window would otherwise lose its slope. Two more slices act in bands 0 to 3 only and are parked at their lowest capacitance while band2 is high, so that the gain does not grow with the cube of frequency across the bank.

The bank is binary (one, two and four units) of 0.30 pF MIM pairs per side with an 80/0.15 um nfet between the plates, and a unit is switched in while its bit is low. A unit's plates are pulled to 0 V while its switch is on and to the 0.9 V tap of the varactor string while it is off. The junctions then stay reverse biased under the swing, and the gate of an off switch sees no more than about 0.9 V plus the swing. A unit with its switch on has a Q of 60 at 2.02 GHz (AC run of one unit at typical, schematic).

Amplitude detector
^^^^^^^^^^^^^^^^^^

amp_detect is a full-wave peak detector. Two small nfets with their gates coupled to the tank through 50 fF and biased at 2/3 of vdd pull a hold node up to the crest against a 10 uA sink. Two replicas of the same pair, biased at taps of the same res_high_po string, give the hold node's level at each threshold, and two comparators assert amp_high while the crest is above the upper replica and amp_low while it is below the lower one. The taps sit 0.2·vdd and 0.043·vdd above the detector bias, so the thresholds follow vdd by resistor ratio. The upper threshold is placed by the stress of the varactor slices at vdd at the fast corner. The lower one is placed so that the ratio of the two exceeds the swing ratio of one tail code, and the lock rule then never moves the code back and forth. Every branch is mirrored from ib_det.

LO buffer
^^^^^^^^^

cml_buffer is an nfet pair (60/0.15 um) with 150 Ohm res_high_po loads and a 4 mA tail mirrored from ib_buf. Its gates are coupled to the tank through 0.2 pF and biased near 1.1 V, which adds about 55 fF to each tank node. The tail switched fully into 150 Ohm gives 0.6 V a side.

Divider
^^^^^^^

divider_input couples both tank nodes through 128 fF MIM capacitors into self-biased inverters. Only the stage on in_n drives the clock, and the stage on in_p drives an equal dummy, so the tank sees the same load on both sides. The prescaler is a TSPC 2/3, and the counters are a nine-state TSPC ring clocked by pout (P = 9), two flops that take s once a divider period, and a gate that makes the prescaler's modulus control. Every divider edge comes from the same flop and transition, and the swallows fall in states 3 and 4, away from the edge that raises div_out, so the delay from the tank to div_out does not follow S. TSPC flops have no reset, and the ring joins its cycle of nine from any state within eleven pout periods.

DTC
^^^

The DTC charges a ramp node from vdd through a res_high_po and a wide pfet. The node carries 1023 unit capacitors of 1 um² MIM, each grounded by an nfet switch, in seven binary bits and seven thermometer segments of 128 units, and a fixed 2 pF base load. The base load keeps the ramp's time constant within 1.8 to one over the codes in use, where the edge detector's delay is nearly linear in it, which holds the bow of the code-to-delay curve. The edge detector is a wide inverter that drives only a minimum inverter. A NAND latch holds the output until in falls, and the ramp is reset as soon as the output has latched. The NAND drives fb itself through a 16 um pfet, so that fb rises in 38 to 53 ps (20% to 80%) into the DTC's out track, the pfd, the sign flop and the wire, against ref's 39 to 57 ps. Each unit carries its own minimum clear device beside its switch, on the plate's one drain. The gain word of the logic is trained to the LSB of the corner, so the LSB's spread over the corners costs only resolution.

Every plate is grounded from the output's edge, once the ramp is being reset, until ref falls. The clear is the latch's state AND ref, so ref's fall reaches the clear's 48 um pull-down through one NAND, and the plates are released 5.39 to 5.49 ns after ref rises at a 52% ref duty, at least 0.80 ns before the earliest in edge that the loop gives. The code changes inside that window, so every switched-off plate starts the next ramp from the same release. An nfet pair lifts the clear to about a threshold below vdd, which grounds every plate within 1 mV and spares the supply. Every switch gate hangs on a buffer sized for its group and track (bit0 to bit6, seg1 to seg7), and every line settles within 35 mV of its rail by 3.07 ns at ss. ref's high time must therefore cover the code lines' settling and end by 52% of the period, because a later fall releases the plates after in has risen for the higher codes and bends the curve, which the LMS loop, training only the gain, does not correct. The DTC's ref input is 17 um of gate, which the ref_buffer's output stage (20/10 um) carries.

In lock, in rises one delay of its own code ahead of the fb edge. Every DTC figure below, and the DTC curve that the model uses, is taken that way: each code that the coder can issue at the corner fires one delay of its own code ahead of a fixed fb time (the next ref edge less 40 ps, the earliest lock point that the static phase error rows allow), and the higher codes fire as in lock while that leaves 0.5 ns after the release, and 0.5 ns after it beyond.

The block is drawn (layout/dtc.tcl, Magic with the kit's generators) and every bench that lists it simulates signoff's extraction of the layout. The short columns of the 1, 2 and 4 unit groups are filled with dummy units whose plates sit on the ramp, so that each of their units sees a segment unit's surroundings, and the clear rail is fed from a 1.6 um track at both ends and near its quarter points (about 12 ps from driver to far plate by hand). The table gives ``signoff sim signoff/dtc.toml dtc --corner C`` at commit f20fd94 on the extracted netlist. The area (dtc.area_um2) is 70,042 um², from ``signoff run signoff/dtc.toml --only drc,lvs`` on the same layout, with no DRC error and an LVS match.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v71_85c extracted
     - tt_1v80_27c extracted
     - ff_1v89_m40c extracted
   * - Span, code 0 to 1023
     - 1778.5 ps
     - 1081.6 ps
     - 625.8 ps
   * - Largest step
     - 2.15 ps
     - 1.39 ps
     - 0.89 ps
   * - Gain over the codes of N = 18.99
     - 1.754 ps
     - 1.061 ps
     - 0.612 ps
   * - INL and its fundamental over those codes
     - 0.40, 0.04 ps
     - 0.46, 0.22 ps
     - 0.71, 0.33 ps
   * - Sequence difference
     - 0.33 ps
     - 0.30 ps
     - 0.28 ps
   * - Code lines settled, after ref
     - 3.07 ns
     - 2.95 ns
     - 2.88 ns
   * - Plates released, after ref
     - 5.488 ns
     - 5.437 ns
     - 5.392 ns
   * - Release before the earliest in
     - 0.80 ns
     - 1.65 ns
     - 2.34 ns
   * - Power
     - 1.376 mW
     - 1.382 mW
     - 1.394 mW

.. image:: img/dtc_layout.png
   :alt: DTC layout, drawn by KLayout from the built GDS

Sign flop
^^^^^^^^^

fb passes through an inverter whose pull-down runs through a res_high_po, so that its fall is an RC edge into the trim load. The trim load is 255 binary-weighted units, each a minimum nfet whose gate is on the edge and whose source and drain sit on a minimum inverter of its own. A unit whose bit is set sits at vdd and forms no channel, so fb reaches the sense amplifier earlier and the threshold moves later. Resistor and gate capacitance track each other over the corners far better than an nfet and MIM plates do, so the trim's reach at the fast corner and its step at the slow corner are met together. The ref path is a copy of the fb path with 80 units on, because the sense amplifier resolves well into its clock edge. A StrongARM sense amplifier and an SR latch make early.

Frequency counter
^^^^^^^^^^^^^^^^^

freq_counter is a 12-bit ripple counter of TSPC toggle flops on pout. One flop samples fc_gate on each rising edge of pout and a second passes it on the falling edge, so the clock gate opens and closes only while pout is low and passes whole pulses. Every node that a flop leaves floating has a keeper, because a bit holds its state between gates with its clock stopped. While band search holds S at 0, 128 reference cycles count 64N, one count for each 1.6 MHz of VCO frequency. Once the loop is closed every divider cycle holds exactly nine pout pulses, so 128 cycles count 1152 at every N.

Logic
^^^^^

gincolt_ctrl holds the start-up sequencer, the band search, the VCO gain measurement and pump trim, lock and loss-of-lock detection, the tail regulation, the register block, the modulator, the DTC coder and the offset and gain loops. Every flop runs on clk_ref, and reset is asserted asynchronously and released synchronously. A loop that reaches the end of its word sets cal_failed while the PLL stays locked. A write outside 18.2 to 19.0, to a read-only or unused address, or of an unknown mode is refused and flagged, and the running channel is kept. doc/gincolt_ctrl.rst is the logic's manual and holds its ports, states and register map. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd in 5,169 cells on a core of 129,980 um², with no routing violation and no negative slack at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5% derate (flow bench, routed netlist; doc/notes/flow.md).

Loop model
^^^^^^^^^^

The model (model/) is an edge-by-edge plant on numpy, scipy and control. Its parameters (model/params.py) are one corner's measured figures, which the model bench takes from short runs of every block on the schematic at that corner: tuning curves, amplitude per tail code, amp_detect thresholds, the pump's DC currents and its charge per ps of edge offset per trim, the static phase error with fb from the drawn DTC, filter values, the hold path, presets, the DTC's delay per code, the divider and reference delays, the sign flop's threshold per trim code, the pfd's reset delay and window, the VCO's load and lag on vctrl, and the noise densities. model/figures.py turns one set into the model's rows. It runs gincolt_ctrl in Icarus around the plant for the band and pump trim of each band, the lock time and the fractional spur, so those figures come from the logic that ships. The logic bench runs the same RTL around the plant through cocotb (doc/gincolt_ctrl.rst), and the loop bench compares the plant with ten reference cycles of the transistor loop after a 50 ps reference step at each corner (doc/notes/loop-bench.md).

The loop's gain comes from the pump's charge per ps of offset, not its DC current. A pulse of about 200 ps delivers 7% to 18% more charge per ps than the DC current would, and the figure depends on vctrl, so it is measured at five control voltages from 0.40 to 1.30 V for each trim, three offsets a voltage, and taken at the lock voltage (doc/notes/loop-model-agreement.md). The plant puts the pump's charge on C2 and the VCO's measured load on vctrl, and tunes the VCO by the share of a vctrl step that reaches the varactors at once plus the rest through the varactor bias's time constant. Load, share and lag come from a 40 mV step of vctrl with the tank running (doc/notes/model-vco-load.md). The hold path is the resistance from the top of C1 to the preset at the corner. The linear analysis behind the bandwidth and phase margin rows carries the same load and lag, the pump's charge gain at the lock voltage and the delay from the tank to the fb edge as exp(-sτ). Bandwidth and phase margin are swept over every band that band search gives in 10 mV steps of the lock voltage, with the pump trim that the logic chose for that band (doc/notes/model-bandwidth-range.md). The loop bench's settle run uses phase-domain stand-ins for the VCO and the divider, which integrate the VCO's phase from vctrl on the fitted tuning line and place each divider edge from the modulator's residue (doc/notes/loop-bench.md).

The model's figures at each corner are under Results. The bandwidth row is met at every corner since the pump's ladder and trim rule were set for its charge gain (doc/notes/model-bandwidth-range.md, attempt 2).

The logic bench, run on the parameter sets that the model bench wrote at commit c5bd9b4, passes all 149 cases, with its slowest cold start at 27.5 us (N = 18.999 at ss_1v71_85c, python3 benches/logic.py at commit 3b229bd). Before the plant drew the pump's flicker by the square of the duty, one cold start at N = 18.993 at ss_1v71_85c settled at 31.2 us, missed by a single noisy cycle (doc/notes/lock-time-channel-move.md).

Oscillator port
---------------

The core is the gm-boosted differential gate-to-source feedback Colpitts VCO of J.-P. Hong and S.-G. Lee ("Low Phase Noise Gm-Boosted Differential Gate-to-Source Feedback Colpitts CMOS VCO", Fig. 1(b)), published in 0.18 um at 0.9 V. Moving it to SKY130 at 1.8 V changed the following.

- Feedback ratio. The paper trades C1/C2 for phase noise (Section III-C). Here C1/C2 = 1 (n = 0.5, 6.9 pF each) is kept, because the start-up gain at the slow corner has no room for a lower ratio. The tank's Rp to the centre tap at ss_1v71_85c is about 90 Ohm in the lowest band, below the 133 Ohm that was planned, because the coil's series resistance is fixed by its Q at 85 C and Rp falls with the square of frequency.
- Tail device. The tail M0 is a long-channel nfet (units of 10/1 um mirrored from the bias block's 100 uA) for low flicker noise and high output resistance. The slow corner needs the full 8 mA to start with a loop gain of 2, but that drives the tank past what the thin oxide may carry at the other corners, so the tail is trimmed by amp1 amp0 from 76 units down to 24. The core starts at amp = 3, and the logic lowers the code until amp_detect no longer asserts amp_high.
- Headroom. The tank stays at VDD through the coil's centre tap, because the tail trim keeps the slow corner's start-up and M1's saturation at the fast corner together. The gates of M1 and M2 therefore idle at VDD, and M1, M3 and M0 share about 1 V. M1 (1000/0.15 um) runs at a gm/ID near 15 with its source at 0.95 V and a body bias of about 1 V. M3 (120/0.15 um), whose gate also idles at VDD, runs in triode, where a wide device gives the most gm3 per mA.
- Tuning. A MOS varactor of nfet_01v8 slices at staggered biases sits beside a 3-bit binary bank of switched cap_mim_m3_1 units (Blocks, Oscillator). The tuning curves are taken from transient runs, since a small-signal analysis misplaces a large-amplitude oscillator.

The amplitude law n(1 + 2/π)(2IB)Rp and the start-up factor 0.5[1 + (gm3/gm1)(1 + C1/C2)] hold per half circuit, with Rp from a tank node to the centre tap. The vco bench checks both on the loaded tank (doc/notes/vco-design.md gives the method), and prints the small-signal loop gain n(1-n)(gm1 + (1 + C1/C2)gm3)Rp with every tank load as its own row.

After the tail trim the vco bench takes the largest \|Vgs\|, \|Vgd\| and \|Vds\| of every core device over a cycle, every band at vctrl 0.40 and 1.30 V, and holds each to the project's 1.98 V. Gate to body counts only while a device has no channel, because the body of every core nfet is at vss while its gate idles at VDD. That row is missed at every corner, for two reasons that the tail trim cannot remove. M1 and M2 run in class C and reach VDD plus the swing with their channel just off at the crest, and the varactor slices at VDD are still depleted at vctrl 1.30 V when their gate peaks. A scratch run with the centre tap held at 1.45 V by an ideal source brought M1 within the limit but left the varactor slices, and biasing those slices lower takes the VCO gain past both gain rows, so the row stays open on signoff/pending and carries the records of those three attempts as its out_of_reach entry (doc/notes/vco-gate-stress.md).

Results
-------

The table below is generated by scripts/results_table.py from the table that signoff left after the whole run named in its caption. Worst is the figure nearest its limit over the three corners (tt_1v80_27c, ss_1v71_85c, ff_1v89_m40c) and, for a row run with mismatch, over its fixed-seed samples at each corner. The last column names the source of each figure. Every row that is missed or not built stands on signoff/pending with its reason.

Random jitter is an estimate from .noise and the impulse sensitivity function, not the jitter of a simulated run. The tank's own noise comes from .noise with the tank held at 16 points of its cycle, read at the carrier's offset and weighted by the impulse sensitivity function that 32 small charge kicks give in one transient. Noise that reaches the tank as frequency modulation is added from measured sensitivities, each with its .noise density, flicker included. The varactor gates are taken in Hz per volt from short transients with each bias net's gates shifted up and down, and the tail current in Hz per amp from the same deck. The tail's slow share of the tank term is left out, so that the tail is counted once. The loop filter (R1 through C1) and the pump enter as noise currents into vctrl. The pump's noise that flows only during the up and down pulses is weighted by the duty cycle for its white part and by its square for its flicker, and the part that reaches vctrl with the switches open counts in full. The edge jitter of the reference buffer, the divider input and the DTC comes from .noise at their switching points. The model's transfer functions carry each source to the output, and the sum is integrated from 10 kHz to 50 MHz at N = 18.37. The reference source's own noise is excluded. An ideal tank run through the same path meets Leeson's formula with F = 1 within 0.11 dB (doc/notes/model-jitter.md).

The tables below are generated by scripts/model_table.py from the run named in their captions, the model on block runs of the schematic and the extracted DTC at each corner. Bandwidth and phase margin are the extremes of the sweep over every band, lock time the longest of the cold starts, the spur the worse of the runs after trim and after a 1% drift, and the model against transistors the loop bench's model_agreement. The sources' jitters add as a root sum of squares to the jitter row.

.. include:: model_table.rst

.. include:: results_table.rst

The drawn DTC's rows, from signoff/dtc.toml on the extracted block:

.. include:: results_table_dtc.rst

Figures outside the rows
------------------------

The figures below are not rows of signoff/gincolt.toml, and each names its run.

VCO bench on the schematic, ``signoff sim signoff/gincolt.toml vco`` at each corner (doc/notes/vco-design.md). The tuning span is every band over the control window at amp = 3, and the swing is half the peak-to-peak of tank_p in band 4 at vctrl 0.80 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_85c
     - ff_1v89_m40c
   * - Tuning span
     - 1.692 to 2.001 GHz
     - 1.617 to 1.921 GHz
     - 1.778 to 2.071 GHz
   * - Swing at amp = 0
     - 0.225 V
     - 0.108 V
     - 0.387 V
   * - Swing at amp = 1
     - 0.346 V
     - 0.206 V
     - 0.564 V
   * - Swing at amp = 2
     - 0.579 V
     - 0.382 V
     - 0.903 V
   * - Swing at amp = 3
     - 0.827 V
     - 0.562 V
     - 1.111 V
   * - Swing after the tail trim, every band at 0.40 and 1.30 V
     - 0.314 to 0.521 V
     - 0.370 to 0.521 V
     - 0.373 to 0.523 V

A lower tail code lowers the frequency by up to 0.45%. In the same run at typical, band 4 at 0.80 V runs at 1.8371, 1.8385, 1.8424 and 1.8454 GHz for amp = 0 to 3.

Sign flop bench on the schematic, ``signoff sim signoff/gincolt.toml sign_flop`` at each corner (doc/notes/sign_flop-trim-reach.md). The mean step of the fb delay over the 255 trim steps is 1.20 ps at typical, 1.32 ps at ss_1v71_85c and 1.06 ps at ff_1v89_m40c.

Divider bench (benches/divider.py) on the schematic at each corner (doc/notes/divider-design.md). The delay from the tank to div_out at 1.90 GHz is 550 ps at typical, 718 ps at ss_1v71_85c and 431 ps at ff_1v89_m40c.

doc/runs.rst records the runs of the whole transistor loop that are too long for CI, each with its commit and command.

Phase noise by source at typical, N = 18.37, from the model bench at tt_1v80_27c in the clean-clone CI run at commit b3a8547, the model on block runs of the schematic and the extracted DTC, drawn by scripts/phase_noise_plot.py from that run's folder. It is the estimate described under Results, with the reference source excluded. The tail current's frequency modulation sets the total from about 100 kHz to 10 MHz, and the pump's pulsed noise below that. The oscillator's parts are drawn solid and the parts that the loop low-passes dashed.

.. image:: img/phase_noise_typical.png
   :alt: Phase noise by source at typical, model estimate

Tuning curves at typical, every band over the control window, from the vco bench at tt_1v80_27c in the clean-clone CI run at commit b3a8547 (schematic), drawn by scripts/plots.py from that run's folder.

.. image:: img/tuning_typical.png
   :alt: VCO tuning curves at typical, schematic

The lock bench's transient at typical in the same run (schematic with the extracted DTC, 120 reference cycles from fb 50 ps late of the lock point), fb against ref at each reference edge and vctrl averaged over each reference period, drawn by scripts/plots.py from that run's folder.

.. image:: img/lock_typical.png
   :alt: Lock transient at typical, whole transistor loop
