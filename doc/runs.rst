Recorded runs
=============

Runs that are too long for CI are make targets, and each result is kept here with the commit and the command that made it, failures included.

Whole transistor loop for 1.5 us (make lock-long)
-------------------------------------------------

The lock bench's deck with every block as a transistor schematic, at tt_1v80_27c, N = 18.37, band 4 at the preset control voltage, with fb placed 50 ps late of the lock point that the pump's own charge gives, for 150 reference cycles. CI runs the same bench for 120 cycles (lock_cycles in signoff/gincolt.toml).

Commit cab35a7, command ``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c -D lock_cycles=150`` (the command of ``make lock-long``), schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - settle_error_ps
     - 1.83
   * - count_errors
     - 0
   * - power_mw
     - 25.07
   * - Preset control voltage
     - 0.5652 V (57.6 MHz/V)
   * - Lock point from the pump's charge
     - -40.9 ps
   * - First compared edge
     - 9.07 ps (50.0 ps late of the lock point)
   * - Mean of the last 30 offsets
     - -36.86 ps
   * - Run time
     - 14.7 minutes of one core, with the machine fully loaded by other runs

The offsets of the same run give the settle figure that a shorter run would read, since the run up to any edge does not depend on where it stops. They are 1.56 ps after 100 cycles, 1.57 ps after 120 cycles and 3.01 ps after 140 cycles. The figure is not monotonic because the slow tail of the filter's zero and the ripple of the offsets move the line fitted to the last 30 cycles.

Lock bench with every block (CI length)
---------------------------------------

The lock bench as CI runs it, for 120 reference cycles, once the amplitude detector, the pfd's window output, the eight-bit flop trim and the frequency counter had joined the deck. The VCO runs at tail code 1 and the frequency counter counts, as in lock.

Commit bb5bc91, command ``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c``, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - settle_error_ps
     - 3.86
   * - count_errors
     - 0
   * - power_mw
     - 17.72
   * - Preset control voltage
     - 0.7354 V (55.3 MHz/V)
   * - Lock point from the pump's charge
     - -23.2 ps
   * - First compared edge
     - 26.8 ps (49.9 ps late of the lock point)
   * - Mean of the last 30 offsets
     - -28.77 ps
   * - Run time
     - 25.8 minutes (25.2 minutes of processor time), with other runs sharing the machine

The same offsets read 7.74 ps after 100 cycles and 4.41 ps after 110. The 1.5 us run (make lock-long) has not been repeated with these blocks.

Lock bench with C2 at four cells and one charge probe
-----------------------------------------------------

The same bench once C2 became four MIM cells (doc/notes/loop-filter-c2.md) and the start was placed by one probe with fb on the reference, weighed against the pump's measured current (393.3 uA at trim 01), after a short run that finds fb's place.

Commit ddd8d42, command ``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c``, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - settle_error_ps
     - 4.00
   * - count_errors
     - 0
   * - power_mw
     - 17.84
   * - Preset control voltage
     - 0.7354 V (55.3 MHz/V)
   * - Lock point from the pump's charge
     - -27.7 ps
   * - First compared edge
     - 22.3 ps (49.9 ps late of the lock point)
   * - Mean of the last 30 offsets
     - -28.72 ps
   * - Run time
     - 27.0 minutes, of which 20.5 for the main run, with about eight other simulations sharing the machine's 8 cores

The lock point of the single probe lies 1.0 ps from the mean of the last 30 offsets, against 5.6 ps for the two probes at 50 ps either side in the run above. A single probe far from lock does not work: fb 2.1 ns early of the reference gave a lock point of -102 ps, because the pump's charge over such long pulses is not proportional to the offset, so the probe is placed with fb on the reference first.

``make lock`` at commit b066438, where the bench first prints its steps and the main run's simulated time, gave the same figures to the last digit (settle_error_ps 4.00, count_errors 0, power_mw 17.84, lock point -27.7 ps, first compared edge 22.3 ps). The bench took 20.1 minutes of one core, with about six other simulations on the machine, and printed its four steps and twelve progress lines, one every ten reference cycles, about 1.7 minutes apart. That commit comes before the replica pump, so the lock bench's figures on the present pump are those of the CI run named in the README.

``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c --samples 0`` on the tree of commit 1592529, with the replica pump at its nominal 400 uA, gave settle_error_ps 4.05, count_errors 0, power_mw 17.97, a final offset of -30.5 ps and a first compared edge at 18.0 ps, 119 divider cycles checked. The bench took 26.7 minutes, of which 45 s for the presets, 3.2 minutes for the alignment and about 17.5 minutes for the main run (8.7 s a reference cycle), with up to eleven other simulations on the machine's 8 cores. The later ladder of 240 + 80i uA gives the lock bench's 400 uA at code 10 from ten units, as code 01 did before, through other legs of the mirror; the lock bench on the present ladder is that of the CI run named in the README.

Whole transistor loop from vmid (make settle)
---------------------------------------------

The lock bench's deck with every block on transistors and the extracted DTC, at tt_1v80_27c, N = 18.37, band 4, with vctrl preset at the bias block's vmid (0.8580 V) instead of the lock point that the bench's calibration finds (0.7354 V at 55.3 MHz/V). The VCO therefore starts about 6.8 MHz above 1.8370 GHz, and fb gains about 37 ps on the reference every cycle until the pump has moved vctrl. A short run with the pump off places fb, and the reference's start is moved so that fb is 50 ps late of the reference at the first compared edge. The pump's charge cannot place a lock point off frequency, so no probe is run. The run lasts 500 reference cycles after the first compared edge.

The count was chosen before the run. The model's plant at typical (tests/cases/model_params_tt.json), stepped from 0.123 V above its own lock point with the first-order modulator's codes, kept the settle figure under 5 ps from about 260 cycles on, and the lock bench's main run costs 8 to 11 s of processor time a cycle, so 500 cycles leave a margin of almost two and fit in about 100 minutes of one core.

Commit 74a0fc9, command ``signoff sim benches/settle.toml settle --corner tt_1v80_27c`` (the command of ``make settle``, which runs ``python3 benches/lock.py --preset vmid --cycles 500``), schematic with the extracted DTC. The offsets and the vctrl trace are left in the run's folder (offsets.csv, vctrl.csv).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - settle_error_ps
     - 0.92
   * - count_errors
     - 0
   * - power_mw
     - 18.86
   * - Preset control voltage
     - 0.8580 V (vmid), against a lock point of 0.7354 V
   * - First compared edge
     - 47.0 ps (fb late of the reference)
   * - Largest offset
     - -626.7 ps, 33 cycles after the first compared edge
   * - Offsets within 5 ps of the mean of the last 30
     - from cycle 226 on (2.26 us after the first compared edge)
   * - Mean of the last 30 offsets
     - -54.95 ps
   * - Run time
     - 99.6 minutes of processor time (user and system, from ``/usr/bin/time -v``) and 104.7 minutes of wall time, with a load average of 6 to 9.5 on the 8 cores

The loop settled, with no count error. vctrl fell from 0.858 V to 0.707 V at 0.72 us into the run and was back within 2 mV of its final 0.734 V at about 1.8 us. The same offsets give the settle figure that a shorter run would read: 20.3 ps after 200 cycles, 5.22 ps after 240, 2.36 ps after 260 and 1.42 ps after 300, in line with the model's estimate. The mean of the last 30 offsets lies within 1 ps of the loop bench's settled offset at typical (-55.6 ps in the CI run at commit 4781406). The presets, the operating points and the alignment took about 4 minutes, and the main run about 11.4 s of processor time a reference cycle.
