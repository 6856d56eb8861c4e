Gincolt datasheet
=================

Gincolt is a fractional-N local-oscillator PLL that makes 1.82 to 1.90 GHz from a 100 MHz reference on SKY130 at 1.8 V ± 5% and -40 to 85 C. A first-order 16-bit delta-sigma modulator sets N = 18 + F/65536 between 18.2 and 19.0, and a 10-bit DTC on the divider edge removes the modulator's residue before the phase detector. Every analog block is a hand-written SPICE schematic on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and the modulator and DTC coder are SystemVerilog run through ngspice's d_cosim on Icarus. Nothing is drawn yet, so every figure here comes from the schematic (with junction areas and estimated wire loads) or is marked as not built.

Interface
---------

gincolt_analog (spice/gincolt_analog.sp) joins the blocks. Its ports are listed below.

.. list-table::
   :header-rows: 1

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
     - enables the bias block and the VCO core
   * - cp_en
     - in
     - steers the pump currents into the filter while high; the pump's mirrors stay biased while it is low
   * - band2 to band0
     - in
     - VCO bank, band 0 lowest in frequency
   * - cp_trim1, cp_trim0
     - in
     - pump current 320, 400, 480 or 560 uA for 00 to 11
   * - hold1, hold0
     - in
     - 00 releases the filter, 01, 10 and 11 hold C1 at vlo, vmid or vhi (0.55, 0.85, 1.15 V); cp_en must be low while a hold is applied
   * - s1, s0
     - in
     - swallow count S, N = 18 + S, taken 1.9 to 2.3 ns before the divider edge that starts the cycle
   * - code9 to code0
     - in
     - DTC code, stable from 6 ns before the divider edge it delays
   * - sf_trim6 to sf_trim0
     - in
     - sign-flop offset trim, 64 is the centre
   * - ref, early
     - out
     - buffered reference (clock of the logic) and the sign flop's decision
   * - lo_p, lo_n
     - out
     - LO output of the CML buffer, 150 fF a side
   * - vctrl, div_out, fb, pout, tank_p, tank_n
     - out
     - observation nodes of the loop

Oscillator port
---------------

The core is the gm-boosted differential gate-to-source feedback Colpitts VCO of J.-P. Hong and S.-G. Lee ("Low Phase Noise Gm-Boosted Differential Gate-to-Source Feedback Colpitts CMOS VCO", Fig. 1(b)), published in 0.18 um at 0.9 V. Moving it to SKY130 at 1.8 V changed the following.

- Feedback ratio. The paper trades C1/C2 for phase noise (Section III-C). Here C1/C2 = 1 (n = 0.5, 6.9 pF each) is kept, because the loop gain at the slow corner has no room for the lower ratio. The tank's Rp to the centre tap at ss_1v71_85c is 90 to 110 Ohm in the lowest band, below the 133 Ohm that the plan assumed.
- Tail device. The tail M0 is a long-channel nfet (760/1 um, a 76-unit mirror of the bias block's 100 uA) for low flicker noise and high output resistance, sinking about 8 mA for 4 mA a side.
- Headroom. The tank sits at VDD through the coil's centre tap, so the gates of M1 and M2 idle at VDD and M1, M3 and M0 share about 1 V. M1 (1000/0.15 um) runs at a gm/ID near 15 with its source at 0.95 V, and M3 (120/0.15 um), whose gate also idles at VDD, runs in triode, where a wide device gives the most gm3 per mA.
- Tuning. A MOS varactor of nfet_01v8 slices, coupled to the tank by MIM capacitors and biased at staggered voltages (0.9 V, 1.3 V and VDD), sits beside a 3-bit binary bank of switched cap_mim_m3_1 units with a Q of 60 at 2.02 GHz. Two extra varactor slices act in bands 0 to 3 only, so that the gain does not grow with the cube of frequency across the bank.

The vco bench checks the amplitude law n(1 + 2/π)(2IB)Rp and the start-up factor 0.5[1 + (gm3/gm1)(1 + C1/C2)] on the loaded tank (doc/notes/vco-design.md gives the method).

RESULTS
