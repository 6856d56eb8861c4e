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

Results
-------

The table below is the one that ``signoff run signoff/gincolt.toml`` left in build/signoff/gincolt/spec/table.md in the clean-clone CI run (``bash .ci/run``) at commit 70532d1. Every measured figure comes from the schematic, with junction areas and estimated wire loads. Worst is the figure nearest its limit over the corners (tt_1v80_27c, ss_1v71_85c, ff_1v89_m40c) and, for the static phase error, over 16 fixed-seed mismatch samples at each. Rows marked not measured have no bench yet and stand on signoff/pending, as do the four missed rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Lowest output frequency reached (lowest band, control window)
     - at most 1.82
     - 1.7784
     - GHz
     - ff_1v89_m40c
     - 1.6182
     - 1.7784
     - met on the schematic
   * - Highest output frequency reached (highest band, control window)
     - at least 1.9
     - 1.9294
     - GHz
     - ss_1v71_85c
     - 1.9294
     - 2.0773
     - met on the schematic
   * - Overlap of adjacent bands, share of the narrower band
     - at least 20
     - 30.064
     - %
     - ss_1v71_85c
     - 30.064
     - 33.459
     - met on the schematic
   * - Tank amplitude against n(1+2/pi)(2IB)Rp, current-limited region
     - at most 25
     - 17.045
     - %
     - ff_1v89_m40c
     - 7.9122
     - 17.045
     - met on the schematic
   * - Negative-conductance gain against 0.5[1+(gm3/gm1)(1+C1/C2)]
     - at most 25
     - 14.803
     - %
     - ff_1v89_m40c
     - 10.943
     - 14.803
     - met on the schematic
   * - Static phase error, untrimmed, with mismatch
     - at least -40, at most 40
     - 29.87
     - ps
     - ss_1v71_85c, 3sigma of 16 samples
     - -26.133
     - 29.87
     - met on the schematic
   * - Reference spur at 100 MHz offset, untrimmed
     - at most -45
     - -83.414
     - dBc
     - ss_1v71_85c
     - -84.335
     - -83.414
     - met on the schematic
   * - DTC span, code 0 to 1023 (worst at the fast corner)
     - at least 600
     - 654.41
     - ps
     - ff_1v89_m40c
     - 654.41
     - 1826.4
     - met on the schematic
   * - Largest step between adjacent DTC codes (worst at the slow corner)
     - at most 2.5
     - 5.6612
     - ps
     - ss_1v71_85c
     - 0.92302
     - 5.6612
     - missed on the schematic
   * - Loop bandwidth over the output range
     - at least 0.7, at most 1.3
     -  
     - MHz
     -  
     -  
     -  
     - not measured
   * - Phase margin over the output range
     - at least 55
     -  
     - deg
     -  
     -  
     -  
     - not measured
   * - Random jitter, 10 kHz to 50 MHz, N = 18.37 (estimate)
     - at most 1.5
     -  
     - ps
     -  
     -  
     -  
     - not measured
   * - Random jitter, stretch
     - at most 1.2
     -  
     - ps
     -  
     -  
     -  
     - not measured (stretch)
   * - Fractional spur, N = 18.99, 1 MHz offset, after LMS trim, extracted DTC
     - at most -42
     -  
     - dBc
     -  
     -  
     -  
     - not measured
   * - Fractional spur, stretch
     - at most -45
     -  
     - dBc
     -  
     -  
     -  
     - not measured (stretch)
   * - Cold start to within 5 ps, band search included
     - at most 30
     -  
     - us
     -  
     -  
     -  
     - not measured
   * - Settled phase error, behavioural VCO and dividers fitted at the corner
     - at most 5
     -  
     - ps
     -  
     -  
     -  
     - not measured
   * - Divider periods off the modulator's modulus, ten cycles on transistors
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Share of a phase step corrected in ten cycles on transistors
     - at least 10
     -  
     - %
     -  
     -  
     -  
     - not measured
   * - Model against transistors on the same phase step
     - at most 20
     -  
     - %
     -  
     -  
     -  
     - not measured
   * - Whole transistor loop from preset band and phase error, settled error
     - at most 5
     - 1.2854
     - ps
     - tt_1v80_27c
     - 1.2854
     - 1.2854
     - met on the schematic
   * - Whole transistor loop, divider periods off the modulus
     - at most 0
     - 0
     -  
     - tt_1v80_27c
     - 0
     - 0
     - met on the schematic
   * - Supply power of the analog blocks in lock
     - at most 90
     - 25.074
     - mW
     - tt_1v80_27c
     - 25.074
     - 25.074
     - met on the schematic
   * - Self-checking bench failures, calibration-fail case included
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Outputs unknown after reset
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Violations after routing
     - at most 0
     -  
     -  
     -  
     -  
     -  
     - not measured
   * - Setup slack at slow and fast corners, 5% derate
     - at least 0
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - Hold slack at slow and fast corners, 5% derate
     - at least 0
     -  
     - ns
     -  
     -  
     -  
     - not measured
   * - Small-signal loop gain n(1-n)(gm1 + (1+C1/C2)gm3)Rp with every tank load, worst band and control voltage
     - at least 2
     - 2.5097
     -  
     - ss_1v71_85c
     - 2.5097
     - 6.8642
     - met on the schematic
   * - Lowest local VCO gain over bands and the 0.40 to 1.30 V window
     - at least 45
     - 46.115
     - MHz/V
     - ff_1v89_m40c
     - 46.115
     - 46.66
     - met on the schematic
   * - Highest local VCO gain over bands and the 0.40 to 1.30 V window
     - at most 85
     - 80.084
     - MHz/V
     - ss_1v71_85c
     - 73.248
     - 80.084
     - met on the schematic
   * - Core and LO buffer supply power while oscillating
     - at most 21.6
     - 21.57
     - mW
     - tt_1v80_27c
     - 21.57
     - 21.57
     - met on the schematic
   * - Up current at trim 01 and vctrl 0.85 V
     - at least 360, at most 440
     - 389.03
     - uA
     - tt_1v80_27c
     - 389.03
     - 389.03
     - met on the schematic
   * - Down current at trim 01 and vctrl 0.85 V
     - at least 360, at most 440
     - 397.66
     - uA
     - tt_1v80_27c
     - 397.66
     - 397.66
     - met on the schematic
   * - Worst up and down mismatch over the 0.40 to 1.30 V window, trim 01
     - at most 5
     - 4.563
     - %
     - ff_1v89_m40c
     - 4.2162
     - 4.563
     - met on the schematic
   * - Width of the up and down pulses in lock
     - at least 150, at most 250
     - 252.04
     - ps
     - ss_1v71_85c
     - 164.46
     - 252.04
     - missed on the schematic
   * - DTC deviation from its least-squares line over the codes that N = 18.99 uses
     - at most 1.5
     - 1.0976
     - ps
     - ff_1v89_m40c
     - 0.62944
     - 1.0976
     - met on the schematic
   * - Fundamental of that deviation as the residue sweeps those codes once
     - at most 0.6
     - 0.60028
     - ps
     - ff_1v89_m40c
     - 0.32996
     - 0.60028
     - missed on the schematic
   * - DTC gain over those codes, inside the reach of the gain word (150 to 1023 codes a VCO period)
     - at least 0.515, at most 3.51
     - 0.64105
     - ps
     - ff_1v89_m40c
     - 0.64105
     - 1.8036
     - met on the schematic
   * - DTC supply power over the code sweep
     - at most 1.5
     - 0.65384
     - mW
     - ss_1v71_85c
     - 0.55937
     - 0.65384
     - met on the schematic
   * - Wrong decisions 5 ps or more from the measured threshold, centre trim
     - at most 0
     - 0
     -  
     - tt_1v80_27c
     - 0
     - 0
     - met on the schematic
   * - Untrimmed input offset, so that the trim still spans the pump's static phase error
     - at least -20, at most 20
     - 7.4255
     - ps
     - ff_1v89_m40c
     - -6.6803
     - 7.4255
     - met on the schematic
   * - Threshold at trim 127 less that at trim 0
     - at least 100
     - 67.469
     - ps
     - ff_1v89_m40c
     - 67.469
     - 197.47
     - missed on the schematic
   * - Largest step of the fb delay between adjacent trim codes
     - at most 2
     - 1.8915
     - ps
     - ss_1v71_85c
     - 0.69187
     - 1.8915
     - met on the schematic
   * - Sign flop supply power at the centre trim
     - at most 0.5
     - 0.20994
     - mW
     - ss_1v71_85c
     - 0.17849
     - 0.20994
     - met on the schematic
   * - Divider periods off 18 + S, 1.82, 1.90 and 2.20 GHz with s changing 6 to 8 ns before each edge
     - at most 0
     - 0
     -  
     - tt_1v80_27c
     - 0
     - 0
     - met on the schematic
   * - Divider input, prescaler and counters at 1.90 GHz
     - at most 4.5
     - 0.60344
     - mW
     - tt_1v80_27c
     - 0.60344
     - 0.60344
     - met on the schematic
   * - Spread of the in_p to div_out delay over moduli and swallow counts
     - at most 1
     - 0.36542
     - ps
     - ff_1v89_m40c
     - 0.10307
     - 0.36542
     - met on the schematic
   * - s is taken no earlier than this before the divider edge it serves
     - at most 5
     - 2.327
     - ns
     - ss_1v71_85c
     - 2.2701
     - 2.327
     - met on the schematic
   * - s is taken no later than this before the divider edge it serves
     - at least 1
     - 1.8834
     - ns
     - ff_1v89_m40c
     - 1.8834
     - 1.9387
     - met on the schematic
   * - Highest input of 2.2, 2.6 and 3.0 GHz up to which every period counts right
     - at least 2.6
     - 3
     - GHz
     - tt_1v80_27c
     - 3
     - 3
     - met on the schematic
   * - Capacitance that the divider puts on each tank node at 1.90 GHz
     - at most 20
     - 8.8104
     - fF
     - ff_1v89_m40c
     - 8.4353
     - 8.8104
     - met on the schematic
   * - VCO tail reference into a diode load, 100 uA nominal
     - at least 85, at most 115
     - 95.54
     - uA
     - ss_1v71_85c
     - 95.54
     - 103.57
     - met on the schematic
   * - Pump reference times a loop filter r1 replica, against VDD*k*R1/Rref
     - at most 7
     - 0.30704
     - %
     - ff_1v89_m40c
     - 0.072617
     - 0.30704
     - met on the schematic
   * - End of a 1 us supply ramp to every output current within 5%
     - at most 300
     - 159.06
     - ns
     - ss_1v71_85c
     - 19.666
     - 159.06
     - met on the schematic
   * - Preset onto 143.5 pF through a hold switch, to within 5 mV
     - at most 300
     - 262.66
     - ns
     - ss_1v71_85c
     - 134.51
     - 262.66
     - met on the schematic
   * - Output current left 0.85 us after en falls, share of the enabled current
     - at most 1
     - 0.60299
     - %
     - ff_1v89_m40c
     - 0.013843
     - 0.60299
     - met on the schematic
   * - Reference input to buffered reference, 50% to 50%, slower edge
     - at most 250
     - 170.9
     - ps
     - ss_1v71_85c
     - 125.94
     - 170.9
     - met on the schematic
   * - Buffered reference rise, 10% to 90%, into the pfd, sign flop and logic
     - at most 100
     - 70.33
     - ps
     - ss_1v71_85c
     - 50.63
     - 70.33
     - met on the schematic
   * - Duty cycle of the buffered reference
     - at least 48, at most 52
     - 50.239
     - %
     - ff_1v89_m40c
     - 50.152
     - 50.239
     - met on the schematic


Figures outside the rows
------------------------

- Lock at typical (the same run): the loop settled to a mean edge offset of -38.5 ps (fb early), with vctrl at about 0.570 V in band 4 and a VCO gain of 57.6 MHz/V at the preset. The lock transient is doc/img/lock_typical.png.
- VCO tuning at typical (the same run): bands 0 to 7 span 1.69 to 2.01 GHz over the 0.40 to 1.30 V window (doc/img/tuning_typical.png).
- Pump static phase error at the window ends (one run at typical without mismatch, ``signoff sim`` with the bench started at 0.45 and 1.25 V, before the enable gating): -50.4 ps and +41.0 ps, past the specification's 40 ps. It stands on signoff/pending.
- VCO: M1's gate rises 1.20 V above its drain at ff_1v89_m40c against a threshold of 0.85 V, so M1 leaves saturation there, and the gates of M3 and M4 swing to about 3 V. Both stand on signoff/pending.

Random jitter, phase noise, the fractional spur, the bandwidth and phase margin and the lock time from cold start come from the loop model, which is not built yet. No jitter figure is given, and the jitter of a noiseless transient is not one.

