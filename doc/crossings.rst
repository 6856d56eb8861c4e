Crossings of the ranges
=======================

The three sign-off corners pair each transistor corner with the end of the temperature and supply ranges that moves it the same way, and with passives that move along with it: ss_1v71_85c has res and cap high, and ff_1v89_m40c has them low. The specification's ranges (1.8 V ± 5%, -40 to 85 C) also allow the crossings of these, where effects that cancel at the sign-off corners add instead. Each block's shortest bench was run once at four such crossings, outside CI, from signoff/crossings.toml. That configuration holds these corners, the cells and the [[cell]] entry of the drawn DTC as signoff/gincolt.toml has them, and copies of the benches of signoff/gincolt.toml and signoff/dtc.toml. It holds no rows, because the locked corners differ.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res and cap
   * - ss_1v71_m40c
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_1v71_85c
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_1v89_m40c_rchigh
     - ff
     - 1.89 V
     - -40 C
     - high
   * - ss_1v71_85c_rclow
     - ss
     - 1.71 V
     - 85 C
     - low

The first two cross the transistors with temperature and keep the passives of their own sign-off corner. The last two keep the sign-off corners' transistors, supply and temperature and turn the passives the other way. Slow and cold is run at 1.71 V, because the rows that bind on slow transistors (start-up of the bias and the VCO, the pump's headroom, the divider's and the flop's speed) lose margin as the supply falls, and the cold end raises the thresholds on top of the slow process. The VCO's stress rows are worst at a high supply instead, and at 1.71 V vco_gate_source already reads 1.978 V against 1.98 V. Slow and cold at 1.89 V was not run.

Method
------

The block benches ran at commit fc08af8 and the dtc bench at commit d1d6587, which differs from it in the Makefile alone. Every block is simulated on its schematic, apart from the DTC, which is its extracted netlist (build/layout/dtc.spice after ``make build layout extract``). The block benches ran at one crossing a command, two crossings side by side, each with one core:

::

   signoff sim signoff/crossings.toml vco pump divider sign_flop freq_counter bias ref_buffer \
       --corner NAME -j 1 --samples 0 --out build/crossings/NAME

The DTC ran at each crossing with ``make crossings CROSSING=NAME CROSSING_BENCHES=dtc``, the two transistor crossings side by side and then the two passive ones, which runs ``signoff sim signoff/crossings.toml dtc --corner NAME -j 1 --samples 0 --out build/crossings/NAME/dtc``. ``make crossings CROSSING=NAME`` runs the block benches of one crossing by the same command as above, into build/crossings/NAME/vco.

Each printed figure was held against its row in signoff/gincolt.limits.toml, signoff/gincolt.toml, signoff/dtc.limits.toml or signoff/dtc.toml by a short script kept outside the project, which reads the ``name = value`` lines of each bench's log. Where a bench prints a figure more than once (the amplitude detector's thresholds at three tank frequencies, the pfd window on either side), the tables give the worst value. Rows that the configurations hold at the typical corner alone are printed with their figure and are not judged. static_phase_error is a row on the 3-sigma spread of 16 mismatch samples, and ``--samples 0`` leaves the pump bench with the nominal error at vctrl 0.85 V alone, so that figure is shown for its drift and does not stand for the row.

A block's bench took 0.1 to 4.7 minutes of one core at a crossing, and the block benches of one crossing took 12.6 to 15.2 minutes of wall time.

Results
-------

The tables give each row's worst figure at every crossing, and the limit of that row.

VCO
^^^

The vco bench sweeps every band over the control window, with the tail trim set from amp_detect. Bands 5 and 6 alone reach the channel of N = 18.37 (1.837 GHz) at ss_1v71_m40c and bands 0 and 1 alone at ss_1v71_85c_rclow, but the output range and the overlap rows hold at every crossing. At ss_1v71_m40c the lower threshold of amp_detect rises to 0.506 V, just under the upper one at 0.546 V, so one tail code steps the swing across the whole window and the trim moves the code at every one of the 16 band and vctrl points. At ss_1v71_85c_rclow band 7 at vctrl 0.40 V steps between codes 0 and 1 in the same way. At the hot crossings the measured start-up factor lies 36 to 40% above the formula (1.279 against 0.915 at ff_1v71_85c, 1.183 against 0.870 at ss_1v71_85c_rclow), where the bias gives ib_vco 147 and 155 uA. At the cold crossings the lowest local gain falls to 40 to 42 MHz/V. vco_gate_body_depleted misses at every crossing, as it does at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - output_low
     - at most 1.82 GHz
     - 1.614
     - 1.786
     - 1.612
     - 1.784
   * - output_high
     - at least 1.9 GHz
     - 1.923
     - 2.091
     - 1.928
     - 2.079
   * - band_overlap
     - at least 20 %
     - 29.2
     - 38.64
     - 24.07
     - 39.13
   * - amplitude_law
     - at most 25 %
     - 6.247
     - 17.08
     - 4.503
     - 15.6
   * - startup_factor
     - at most 25 %
     - 10.46
     - 39.78 (missed)
     - 12.18
     - 35.96 (missed)
   * - vco_startup_gain
     - at least 2
     - 3.904
     - 3.867
     - 4.164
     - 4.014
   * - vco_gain_low
     - at least 45 MHz/V
     - 40.35 (missed)
     - 51.54
     - 41.8 (missed)
     - 51.51
   * - vco_gain_high
     - at most 85 MHz/V
     - 79.92
     - 81.55
     - 76.41
     - 78.45
   * - vco_power
     - at most 21.6 mW (typical only)
     - 11.12
     - 18.26
     - 12.57
     - 18.21
   * - vco_gate_source
     - at most 1.98 V
     - 1.978
     - 1.762
     - 1.934
     - 1.781
   * - vco_gate_drain
     - at most 1.98 V
     - 1.978
     - 1.762
     - 1.934
     - 1.781
   * - vco_drain_source
     - at most 1.98 V
     - 1.726
     - 1.721
     - 1.9
     - 1.723
   * - vco_gate_body_depleted
     - at most 1.98 V
     - 2.362 (missed)
     - 2.203 (missed)
     - 2.408 (missed)
     - 2.17 (missed)
   * - vco_m1_saturation
     - at least 0 V
     - 0.2033
     - 0.2852
     - 0.3616
     - 0.3197
   * - vco_trim_settles
     - at most 0
     - 16 (missed)
     - 0
     - 0
     - 1 (missed)
   * - amp_detect_high
     - 0.4 to 0.58 V
     - 0.5457
     - 0.5417
     - 0.5458
     - 0.5604
   * - amp_detect_low
     - 0.22 to 0.36 V
     - 0.5062 (missed)
     - 0.2447
     - 0.2277
     - 0.3461
   * - amp_detect_window
     - at least 1.6
     - 1.078 (missed)
     - 2.207
     - 2.388
     - 1.616
   * - amp_detect_high_spread
     - at most 30 mV
     - 0.4853
     - 1.239
     - 0.4867
     - 1.243
   * - amp_detect_low_spread
     - at most 30 mV
     - 1.443
     - 0.7124
     - 0.6371
     - 0.5148

Charge pump and phase detector
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The pump bench ran with ``--samples 0``. At ss_1v71_m40c the replica loop's DC gain is 23.0 dB at trim 11 and vctrl 1.30 V (31.0 dB at trim 10 there, 34 dB or more elsewhere), and the reset pulse is 261 ps wide. The pump current reads 325 uA at ss_1v71_m40c, outside 360 to 440 uA, which the configurations hold at the typical corner alone, because the current follows the supply and res_high_po by design; bias_pump_current_r1 bounds the product Icp·R1 at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - static_phase_error
     - -40 to 40 ps (3 sigma of 16 samples)
     - -1.493
     - -7.549
     - -12.93
     - -3.627
   * - reference_spur
     - at most -45 dBc
     - -87.9
     - -86.45
     - -89.23
     - -83.62
   * - pump_up_current
     - 360 to 440 uA (typical only)
     - 325.4
     - 417.6
     - 366.9
     - 419.2
   * - pump_down_current
     - 360 to 440 uA (typical only)
     - 325.9
     - 417.5
     - 367.3
     - 419.7
   * - pump_mismatch
     - at most 5 %
     - 0.1842
     - 0.08777
     - 0.2121
     - 0.1583
   * - pump_supply
     - at most 1.5 mA (typical only)
     - 0.6951
     - 0.9809
     - 0.7805
     - 0.9847
   * - pump_replica_margin
     - at least 60 deg
     - 74.89
     - 60.72
     - 65.35
     - 64.01
   * - pump_replica_gain
     - at least 30 dB
     - 22.99 (missed)
     - 32.61
     - 36.43
     - 31.29
   * - pump_overdrive_pulldown
     - at least 80 %
     - 98.12
     - 94.14
     - 98.01
     - 92.8
   * - pump_overdrive_recovery
     - at most 300 ns
     - 230
     - 140
     - 180
     - 130
   * - pump_enable_recovery
     - at most 300 ns
     - 0
     - 0
     - 0
     - 0
   * - pump_trim_recovery
     - at most 300 ns
     - 50
     - 30
     - 40
     - 40
   * - pfd_reset_delay
     - 150 to 250 ps
     - 261 (missed)
     - 182.2
     - 188.3
     - 217.7
   * - pfd_window
     - 0.7 to 1.5 ns
     - 1.395
     - 0.9234
     - 1.185
     - 0.9905

Divider
^^^^^^^

The divider bench counts every period right at every crossing, up to 3.0 GHz.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - divider_count
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - divider_power
     - at most 4.5 mW (typical only)
     - 0.5051
     - 0.5894
     - 0.6621
     - 0.5486
   * - divider_delay_spread
     - at most 1 ps
     - 0.2789
     - 0.1805
     - 0.3488
     - 0.09174
   * - divider_take_early
     - at most 5 ns
     - 2.323
     - 2.288
     - 2.27
     - 2.327
   * - divider_take_late
     - at least 1 ns
     - 1.933
     - 1.901
     - 1.883
     - 1.939
   * - divider_margin
     - at least 2.6 GHz
     - 3
     - 3
     - 3
     - 3
   * - divider_input_cap
     - at most 20 fF
     - 7.38
     - 8.923
     - 9.325
     - 7.743

Sign flop
^^^^^^^^^

The sign flop holds every row. Its untrimmed offset reads -17.2 ps at ff_1v89_m40c_rchigh and 16.7 ps at ss_1v71_85c_rclow, against the ±20 ps of its row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - sign_flop_errors
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - sign_flop_offset
     - -20 to 20 ps
     - 14.22
     - 5.26
     - -17.21
     - 16.68
   * - sign_flop_reach_low
     - at least 100 ps
     - 163.9
     - 122.9
     - 194
     - 117.6
   * - sign_flop_reach_high
     - at least 100 ps
     - 188.8
     - 134
     - 158.7
     - 150.9
   * - sign_flop_trim_monotonic
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - sign_flop_trim_step
     - at most 2.0 ps
     - 1.405
     - 1.038
     - 1.416
     - 1.086
   * - sign_flop_power
     - at most 0.5 mW
     - 0.07109
     - 0.08382
     - 0.09806
     - 0.07597

Frequency counter
^^^^^^^^^^^^^^^^^

The frequency counter counts every edge at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - freq_counter_count
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - freq_counter_settle
     - at most 5 ns
     - 3.229
     - 2.274
     - 2.163
     - 2.943
   * - freq_counter_power
     - at most 0.5 mW (typical only)
     - 0.236
     - 0.2449
     - 0.297
     - 0.2395

Bias
^^^^

The beta multiplier's current rises with temperature and falls with the resistor corner, and at the crossings the two add, so ib_vco misses its 85 to 115 uA at all four. At ss_1v71_m40c the start-up and the preset settling also miss. The currents agree with those of the earlier bias runs outside CI (doc/notes/bias-corners.md), and the start-up times differ from them by up to 5 ns.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - bias_vco_current
     - 85 to 115 uA
     - 67.04 (missed)
     - 146.8 (missed)
     - 66.39 (missed)
     - 155 (missed)
   * - bias_pump_current_r1
     - at most 7 %
     - 0.04584
     - 0.007365
     - 0.1653
     - 0.08064
   * - bias_startup
     - at most 300 ns
     - 356.9 (missed)
     - 38.17
     - 78.17
     - 96.92
   * - bias_preset_settle
     - at most 300 ns
     - 567.6 (missed)
     - 170.6
     - 197.1
     - 214.1
   * - bias_off
     - at most 1 %
     - 0.1767
     - 0.04303
     - 0.0867
     - 0.05184

Reference buffer
^^^^^^^^^^^^^^^^

The reference buffer holds every row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - ref_buffer_delay
     - at most 250 ps
     - 214.7
     - 152.7
     - 142.7
     - 195
   * - ref_buffer_rise
     - at most 100 ps
     - 81.74
     - 74.2
     - 61.16
     - 84.25
   * - ref_buffer_duty
     - 48 to 52 %
     - 50.41
     - 50.09
     - 50.23
     - 50.19

DTC
^^^

The dtc bench simulates the drawn DTC on its extracted netlist, with the staircase of all 1024 codes in one run. At ss_1v71_m40c its largest step between adjacent codes reads 3.14 ps against 2.5 ps, and a code's delay along the N = 18.99 sequence differs from its delay on the staircase by up to 1.76 ps against 0.5 ps (2.30 ps and 0.47 ps at ss_1v71_85c in the last recorded CI run, doc/results_table_dtc.rst). The release of the plate clear (5.49 ns against 5.55 ns) and the margin to in (0.64 ns against 0.5 ns) hold there with little to spare. At ff_1v89_m40c_rchigh the DTC draws 1.64 mW against 1.5 mW.

At ff_1v71_85c and ss_1v71_85c_rclow the staircase ran to its end (10.255 us), but the bench stopped before it printed a figure, with ``dtc: time does not increase``. In dtc_curve.dat two adjacent time points read 1.024985674e-05 s at ff_1v71_85c, and seven read 4.53982166e-06 s at ss_1v71_85c_rclow. wrdata writes ten significant digits, ngspice took steps less than 10 fs apart there, and the bench's cycle reader refuses a time column that does not rise. The DTC's rows are therefore not judged at those two crossings. The same hazard can stop the bench at any corner whose steps happen to fall that close. A run took 12.6 to 16.3 minutes of processor time.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v71_m40c
     - ff_1v71_85c
     - ff_1v89_m40c_rchigh
     - ss_1v71_85c_rclow
   * - dtc_span
     - at least 600 ps
     - 1641
     - bench stopped
     - 1437
     - bench stopped
   * - dtc_step
     - at most 2.5 ps
     - 3.143 (missed)
     - bench stopped
     - 1.724
     - bench stopped
   * - dtc_inl
     - at most 1.5 ps
     - 1.408
     - bench stopped
     - 0.5587
     - bench stopped
   * - dtc_inl_fundamental
     - at most 0.6 ps
     - 0.2988
     - bench stopped
     - 0.2381
     - bench stopped
   * - dtc_gain
     - 0.515 to 3.51 ps
     - 1.625
     - bench stopped
     - 1.413
     - bench stopped
   * - dtc_power
     - at most 1.5 mW
     - 1.366
     - bench stopped
     - 1.64 (missed)
     - bench stopped
   * - dtc_sequence
     - at most 0.5 ps
     - 1.758 (missed)
     - bench stopped
     - 0.1998
     - bench stopped
   * - dtc_line_settle
     - at most 3.5 ns
     - 3.065
     - bench stopped
     - 2.766
     - bench stopped
   * - dtc_release
     - at most 5.55 ns
     - 5.491
     - bench stopped
     - 5.391
     - bench stopped
   * - dtc_line_margin
     - at least 0.5 ns
     - 2.426
     - bench stopped
     - 2.624
     - bench stopped
   * - dtc_in_margin
     - at least 0.5 ns
     - 0.6431
     - bench stopped
     - 1.559
     - bench stopped

Rows missed
-----------

Every block worked at every crossing. The dtc bench stopped at ff_1v71_85c and ss_1v71_85c_rclow on its reading of the waveform file, as described above, so the DTC's rows are not known there. The rows below miss, and none of them was mended here. vco_gate_body_depleted also misses at the three sign-off corners and stands in signoff/pending. Every other row listed holds at the sign-off corners in the last recorded CI run (doc/results_table.rst and doc/results_table_dtc.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Crossings and figures
   * - bias_vco_current
     - 85 to 115 uA
     - 67.0 (ss_1v71_m40c), 146.8 (ff_1v71_85c), 66.4 (ff_1v89_m40c_rchigh), 155.0 (ss_1v71_85c_rclow)
   * - bias_startup
     - at most 300 ns
     - 356.9 (ss_1v71_m40c)
   * - bias_preset_settle
     - at most 300 ns
     - 567.6 (ss_1v71_m40c)
   * - amp_detect_low
     - 0.22 to 0.36 V
     - 0.506 (ss_1v71_m40c)
   * - amp_detect_window
     - at least 1.6
     - 1.078 (ss_1v71_m40c)
   * - vco_trim_settles
     - at most 0
     - 16 (ss_1v71_m40c), 1 (ss_1v71_85c_rclow)
   * - vco_gain_low
     - at least 45 MHz/V
     - 40.3 (ss_1v71_m40c), 41.8 (ff_1v89_m40c_rchigh)
   * - startup_factor
     - at most 25 %
     - 39.8 (ff_1v71_85c), 36.0 (ss_1v71_85c_rclow)
   * - vco_gate_body_depleted
     - at most 1.98 V
     - 2.362 (ss_1v71_m40c), 2.203 (ff_1v71_85c), 2.408 (ff_1v89_m40c_rchigh), 2.170 (ss_1v71_85c_rclow)
   * - pump_replica_gain
     - at least 30 dB
     - 23.0 (ss_1v71_m40c)
   * - pfd_reset_delay
     - 150 to 250 ps
     - 261 (ss_1v71_m40c)
   * - dtc_step
     - at most 2.5 ps
     - 3.14 (ss_1v71_m40c)
   * - dtc_sequence
     - at most 0.5 ps
     - 1.76 (ss_1v71_m40c)
   * - dtc_power
     - at most 1.5 mW
     - 1.64 (ff_1v89_m40c_rchigh)

The runs suggest two causes, which were not taken further. The bias current, which the sign-off corners hold within 5% because temperature and the resistor corner cancel there, moves by -34% to +55% at the crossings. The VCO's gain misses at the two cold crossings, where ib_vco is 66 to 67 uA, and its start-up factor at the two hot ones, where it is 147 to 155 uA. The other misses lie at slow and cold alone, where the low supply and the raised thresholds take the headroom of the amplitude detector, of the replica amplifier at the top of the control window, of the pfd's reset path and of the bias start-up, and lengthen the DTC's largest step. The DTC's power at ff_1v89_m40c_rchigh is the one miss outside both.

Some rows hold with little margin: vco_gate_source and vco_gate_drain read 1.978 V against 1.98 V at ss_1v71_m40c, and the sign flop's offset -17.2 ps and 16.7 ps against ±20 ps at the passive crossings.

What was not run
----------------

Every block's bench ran once at each of the four crossings. The DTC's rows were not judged at ff_1v71_85c and ss_1v71_85c_rclow, where its bench stopped before printing. The pump bench's mismatch samples were left out (``--samples 0``), so the static_phase_error row itself was not judged at any crossing, and that bench printed the nominal error at vctrl 0.85 V alone. Slow and cold at 1.89 V and fast and hot at 1.89 V were not run. The closed-loop benches (lock, loop and model) and the logic bench were not run at the crossings.
