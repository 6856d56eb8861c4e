Planted faults
==============

Each planted fault is a slip that a designer could make in the product, kept as a patch under tests/faults and listed as a ``[[fault]]`` in signoff/gincolt.toml. Signoff applies the patch to a copy of the project and reruns the bench of the named row at every corner of that row, and the row must go from met to missed. The product itself has no switch for any of them. Because the bench is rerun at each corner, every fault is aimed at the shortest bench that reads the part it changes. The layout fault of the drawn DTC (tests/faults/dtc_segment_open.patch) is listed in signoff/dtc.toml and is caught by lvs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Change
     - Row that catches it
     - Without
     - With
   * - bias_rref_narrow
     - tests/faults/bias_rref_narrow.patch
     - rref in the bias block drawn 0.35 um wide, the width of the preset resistors, in place of the 1.41 um of r1. The pump reference current falls from 20.04 to 4.67 uA.
     - bias_pump_current_r1 (bias.icp_r1_error_pct, at most 7 %)
     - 0.073 %
     - 76.7 %
   * - ref_buffer_weak_pullup
     - tests/faults/ref_buffer_weak_pullup.patch
     - Output pfet of the reference buffer 2 um wide in place of 20 um (a dropped zero).
     - ref_buffer_rise (ref_buffer.rise_ps, at most 100 ps)
     - 71.5 ps
     - 562.5 ps
   * - gain_loop_sign
     - tests/faults/gain_loop_sign.patch
     - The gain loop of gincolt_ctrl steps G up when early differs from the residue's top bit, the wrong sign of the correlation. G runs down to 0 and calibration fails.
     - logic_bench (logic.failures, at most 0)
     - 0 of 149 cases
     - 58 of 149 cases

The figures are at tt_1v80_27c. Both circuit faults also fail their rows at the other two corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Without
     - With
   * - bias_pump_current_r1
     - ss_1v71_85c
     - 0.140 %
     - 76.1 %
   * - bias_pump_current_r1
     - ff_1v89_m40c
     - 0.307 %
     - 77.3 %
   * - ref_buffer_rise
     - ss_1v71_85c
     - 84.3 ps
     - 665.4 ps
   * - ref_buffer_rise
     - ff_1v89_m40c
     - 61.2 ps
     - 497.6 ps

The reference buffer fault also fails ref_buffer_delay (363.8 ps) and ref_buffer_duty (47.58 %) at tt_1v80_27c. The logic fault leaves logic_reset met.

Loop bandwidth with the pump reference fault
--------------------------------------------

The model bench was run once at tt_1v80_27c with and without the fault (``signoff sim signoff/gincolt.toml model --corner tt_1v80_27c --samples 0``, 10.8 minutes each). It measures the blocks again with the fault, and the model's rows move as below. Lock time, spur and gain sign stay met.

.. list-table::
   :header-rows: 1

   * - Row
     - Without
     - With
   * - bandwidth (0.7 to 1.3 MHz)
     - 0.762 to 1.211 MHz
     - 0.253 to 0.386 MHz
   * - phase_margin (at least 55 deg)
     - 58.6 deg
     - 41.4 deg
   * - jitter (at most 1.5 ps)
     - 0.438 ps
     - 0.985 ps

The rows were also computed at every corner from the committed parameter sets, which is the only figure at ss and ff, where the model bench was not run with the fault. The pump mirrors ib_cp, so the narrow rref scales the charge gain of every trim by the ratio of ib_cp with and without the fault (0.2329 at tt, 0.2389 at ss and 0.2267 at ff in the bias bench). That ratio was applied to pump_charge_gain in a copy of each committed parameter set (tests/cases/model_params_*.json, measured at commit c5bd9b4), and the bandwidth and phase margin were computed over every band's range. The trim of each band is the one that gincolt_pump_trim's rule gives for the band's count difference, where the model bench takes the trim that the logic chose in its cold start. The unscaled sets come within 0.4 deg and 0.002 MHz of the worst figures in the results table, and the scaled tt set within 0.03 MHz and 0.7 deg of the model bench's run with the fault.

.. list-table::
   :header-rows: 1

   * - Set
     - Bandwidth without
     - Bandwidth with
     - Phase margin without
     - Phase margin with
   * - tt
     - 0.759 to 1.218 MHz
     - 0.246 to 0.362 MHz
     - 59.0 deg
     - 40.8 deg
   * - ss
     - 0.724 to 1.062 MHz
     - 0.227 to 0.315 MHz
     - 58.3 deg
     - 45.6 deg
   * - ff
     - 0.764 to 1.260 MHz
     - 0.260 to 0.382 MHz
     - 56.2 deg
     - 35.0 deg

With the fault the bandwidth lies far below the 0.7 MHz of the bandwidth row and the phase margin below the 55 deg of its row. The computation, run from the project's root as ``PYTHONPATH=. python3 pump_scale.py tests/cases/model_params_tt.json 0.2329``:

.. code-block:: python

   import sys

   from model.figures import band_ranges, count_hz, sweep_band, trims_near
   from model.params import Params
   from model.plant import Curve


   def rule_trim(delta):
       return 2 if delta <= 0 else 3 if delta <= 19 else 2 if delta <= 23 else 1 if delta <= 30 else 0


   params = Params.from_json(sys.argv[1])
   scale = float(sys.argv[2])
   params.pump_charge_gain = [row and [value * scale for value in row] for row in params.pump_charge_gain]
   low, high, margin = [], [], []
   for item in band_ranges(params):
       curve = Curve(params.bands[item.band].vctrl, params.bands[item.band].frequency)
       delta = round((curve(params.vhi) - curve(params.vlo)) / count_hz(params.fref))
       sweep = sweep_band(params, item.band, trims_near(params, item.band, rule_trim(delta)), item.low_hz, item.high_hz)
       if sweep:
           (b_low, _, _), (b_high, _, _), (m, _, _) = sweep.worst()
           low, high, margin = low + [b_low], high + [b_high], margin + [m]
   print(f"bandwidth {min(low) / 1e6:.3f} to {max(high) / 1e6:.3f} MHz, phase margin {min(margin):.1f} deg")

Runs
----

Every figure above was measured on the schematic at commit c690204, without the fault in the worktree and with it in a copy of the same commit with the patch applied (``patch -p1``) and ``make build layout extract`` run there. The patches were then committed unchanged. The commands were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Time
   * - bias
     - ``signoff sim signoff/gincolt.toml bias --corner CORNER``
     - 4 s a corner
   * - ref_buffer
     - ``signoff sim signoff/gincolt.toml ref_buffer --corner CORNER``
     - 5 s a corner
   * - logic
     - ``signoff sim signoff/gincolt.toml logic``
     - 4.1 minutes without the fault, 3.8 with it
   * - model
     - ``signoff sim signoff/gincolt.toml model --corner tt_1v80_27c --samples 0``
     - 10.8 minutes

Note that ``signoff run signoff/gincolt.toml --only faults`` also runs the whole spec check without the faults, every bench at every corner, because the faults check compares each patched row with the spec check of the same run. The set is therefore checked in the full run, where the spec check has already run.
