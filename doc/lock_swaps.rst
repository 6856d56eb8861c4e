Closing the loop
================

The loop was first closed with behavioural stand-ins for the oscillator and the divider, and the two were then swapped for their transistors one at a time. Every other block (bias, reference buffer, PFD, pump, filter, DTC and sign flop) is a transistor schematic in every run below. The stand-ins are in benches/behavioural: a quadrature oscillator whose tuning line is fitted, in the same run, to two transient runs of the transistor VCO with its loads and the same fixed step, and a counter of tank edges that runs in the logic's Icarus process and takes its modulus 18 + S at the edge that starts each cycle.

The first two rows are ``signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c -D lock_vco=V -D lock_divider=D`` at commit 70532d1, and the last row is the lock bench of the clean-clone CI run (``bash .ci/run``) at the same commit. All are on the schematic, at N = 18.37, from band 4 at the preset control voltage (0.565 V), with fb 50 ps late of the loop's own lock point, for 1.5 us. Power is the whole supply of the analog blocks; with the behavioural oscillator it leaves out the VCO core and the LO buffer.

.. list-table::
   :header-rows: 1

   * - VCO
     - Divider
     - Settle error (ps)
     - Divider periods off the modulus
     - Lock point (ps)
     - Power (mW)
   * - behavioural
     - behavioural
     - 3.25
     - 0
     - -40.8
     - 3.24
   * - behavioural
     - transistor
     - 1.61
     - 0
     - -40.5
     - 3.82
   * - transistor
     - transistor
     - 1.29
     - 0
     - -38.5 (settled mean; the probes placed it at 7.1)
     - 25.07

With the transistor VCO the two charge probes placed the lock point 46 ps above the offset at which the loop settled, so that run started about 96 ps from its settled offset rather than 50 ps. The probes weighed only the charge on C1 and C2, and the varactor on vctrl takes charge of its own while the tank swing settles. The run settled all the same. The probes now integrate the pump's own output current (doc/notes/lock-start.md). In the 150-cycle run of doc/runs.rst they placed the lock point at -40.9 ps, and the loop settled at -36.9 ps from a start 50.0 ps late of it.

The behavioural divider turns the tank edge into a digital event at the next accepted time point, so its edges carry up to one 10 ps step of jitter that the transistor divider does not have. This is why the fully behavioural run reads a larger settle error than the runs with the transistor divider.

The first closings met four faults, each with its note: the modulator started after the pump (doc/notes/lock-start.md), the pump's slow enable (doc/notes/pump-enable.md), the DTC's 10 ps bow (doc/notes/dtc-bow.md), and a gain word that the RTL tests overwrote (doc/notes/lock-start.md). Before the DTC landed, a code-blind stand-in for it showed the loop locking in frequency with no count error and 24.5 mW, while the uncancelled residue left 280 ps of settle error. That stand-in was used only in a scratch run and is not part of the project.

Beside the behavioural divider, freq_counter is replaced by a stand-in that keeps its load on pout (5 fF) and holds its count outputs low (gincolt/loop.py, counter_stand_in). The behavioural divider's pout is the sharpened tank edge at the VCO's own rate, which the counter never sees in silicon, and the counter's sampling flops toggling at that rate made the loop bench's 250-cycle behavioural settle take 29 minutes of one core at ss_1v71_85c. The counter is not in the loop's path, and every transistor run keeps the real counter, held clear.
