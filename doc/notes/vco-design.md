# Oscillator

The oscillator is the gm-boosted differential GS-Colpitts of Hong and Lee ("Low Phase Noise Gm-Boosted Differential Gate-to-Source Feedback Colpitts CMOS VCO", Fig. 1(b)), ported to 1.8 V. The coil's centre tap is tied to vdd, so the tank and the gates of M1 and M2 idle at vdd. M1 and M2 have their drains on the centre tap and their sources on the feedback node between C1 (gate to source) and C2 (source to vss). The boosting pair M3 and M4 takes its gates from the opposite tank node and its drains from the feedback nodes, and the long-channel tail M0 sinks about 8 mA at full current.

The full tail is needed to start the slow corner with a loop gain of 2, but it drives the tank far past what the thin oxide may carry at the other corners. The tail is therefore trimmed by a 2-bit code amp1 amp0. The core starts at amp = 3, and the logic steps the code down while amp_detect asserts amp_high. In lock the logic steps it down when amp_high and up when amp_low is asserted for a whole count window. The tank stays at vdd through the centre tap, because the trim keeps the slow-corner start-up and the fast-corner swing together. The gate-to-body row that this leaves open is described in doc/notes/vco-gate-stress.md.

spice/vco.sp holds the coil, vco_core, amp_detect and cml_buffer with their wire loads. The tank nodes are brought out because the divider input also hangs on them.

| Port | Direction | Use |
|---|---|---|
| vctrl | in | control voltage, 0.40 to 1.30 V window; frequency rises with vctrl |
| band2, band1, band0 | in | bank code, 0 or vdd; band 0 is the lowest frequency |
| amp1, amp0 | in | tail code, 0 or vdd; 3 is the full tail |
| ib_vco | in | 100 uA from the bias block into a diode in vco_core |
| ib_buf | in | 50 uA from the bias block into a diode in cml_buffer |
| ib_det | in | 50 uA from the bias block into a diode in amp_detect |
| en | in | low stops the core by pulling the tail gate to vss |
| tank_p, tank_n | out | tank, for the divider input |
| lo_p, lo_n | out | LO output, 150 fF a side |
| amp_high, amp_low | out | logic levels of amp_detect, to the logic |

## Core

| Device | Size | Note |
|---|---|---|
| M1, M2 | 1000/0.15 um | gm/ID about 15 at 3.9 mA with the source at 0.95 V |
| M3, M4 | 120/0.15 um | gates at vdd, so they run in triode; a wide pair gives more gm3 per mA |
| M0 | 24, 34, 54 or 76 units of 10/1 um | mirror from a 10/1 um diode on the bias block's 100.7 uA, 8 mA at amp = 3 |
| C1, C2 | 6.9 pF each | C1/C2 = 1, n = 0.5 |

The body of every nfet is vss. M1 therefore sees a body bias of about 1 V and a threshold near 0.84 V, which sets the headroom left to M3 and M0 (tail at about 0.68 V).

## Tail trim

M0 is split into a fixed 24 units and three segments of 10, 20 and 22 units. Segment a is on while amp is not 0, segment b while amp1 is high, and segment c at amp = 3. A selected segment takes its gate from the tail gate through a 2/0.15 um nfet, and an unselected one has its gate held at vss. The steps are close to geometric. Between the codes that the trim can leave, one code moves the swing by a factor of 1.3 to 1.7, which is less than the ratio of the two thresholds of amp_detect.

| amp | Units | Tail at typical, by unit count |
|---|---|---|
| 0 | 24 | 2.5 mA |
| 1 | 34 | 3.6 mA |
| 2 | 54 | 5.7 mA |
| 3 | 76 | 8.0 mA |

## Amplitude detector

amp_detect is a full-wave peak detector. Two 2/0.15 um nfets with their gates coupled to the tank through 50 fF and biased at 2/3 of vdd pull a 200 fF hold node up to the crest, against a 10 uA sink. Two replicas of the same pair, biased at taps of the same res_high_po string and run at the same current, give the hold node's level at each threshold. Two nfet comparators with pfet mirror loads and an inverter each compare the hold node with the replicas. amp_high is asserted while the crest is above the upper replica, and amp_low while it is below the lower one. The taps sit 0.043·vdd and 0.2·vdd above the detector bias, so the thresholds follow vdd by resistor ratio. All branches are mirrored from the 50 uA of ib_det.

The upper threshold is set by the stress of the vdd-biased varactor slices at the fast corner. Their gate sees vdd + 0.82·A against a vctrl of 0.40 V, so 1.98 V allows a swing of 0.60 V at 1.89 V. The lower threshold is set so that their ratio stays above the amplitude ratio of one tail code.

## Tuning

The bank is binary (units of 1, 2 and 4) of 0.30 pF MIM pairs per side with an 80/0.15 um nfet between the plates. A unit is switched in while its bit is low, so band 0 has every unit in. The plates are pulled through 100 kOhm to 0 V while the switch is on and to the 0.9 V tap of the varactor string while it is off. The junctions then stay reverse biased under the tank swing, and the gate of an off switch sees no more than about 0.9 V plus the swing. A unit with its switch on has a Q of 60 at 2.02 GHz (AC run of one unit at typical), and every bit is made of the same units.

The varactor is made of nfet_01v8 slices (5/0.5 um fingers, source and drain on vctrl) whose gates are coupled to the tank through MIM capacitors and biased through 100 kOhm from a 10 uA res_high_po string. Two slices sit at 0.9 V, one at 1.3 V and three at vdd. The body effect (source at vctrl, body at vss) keeps a slice's transition near vctrl = Vbias − 0.85 V, so no tap can place a transition above about 1.0 V and the slope falls at the top of the window. The three vdd slices are therefore the largest.

Two extra slices are active in bands 0 to 3 only. Their bias is pulled to 0 V while band2 is high, which parks them at their lowest capacitance. Without them the gain would grow with the cube of frequency from the lowest band to the highest.

## Buffer

cml_buffer is an nfet pair (60/0.15 um) with 150 Ohm res_high_po loads and a 4 mA tail mirrored from ib_buf. Its gates are coupled to the tank through 0.2 pF and biased at 1.1 V, so the buffer adds about 55 fF to each tank node.

## Bench

benches/vco.py runs five kinds of ngspice deck a corner. The first sweeps every band over vctrl from 0.40 to 1.30 V in 0.10 V steps at amp = 3, with trap and a fixed maximum step of 10.75 ps (1/50 of a 1.86 GHz period). Each run starts from an .ic kick of ±0.1 V on the tank, settles for 10 ns and measures over the next 4 ns (a 6 ns window gave the same frequencies within 15 kHz, and a 14 ns settle with a 12 ns window within 20 kHz). The tuning curves go to tuning.csv. Each tank node carries the divider input (spice/divider_input.sp, its clock output loaded by an estimated 6 fF for the prescaler), and ib_vco and ib_buf come from the bias block. For the amplitude law a bench current source draws 20 or 40 uA off the bias block's ib_vco output, so the tail runs at 80 and 60 uA of reference as well as at the nominal 100 uA. The lower currents are run, in decks of their own, only when the tail at the higher one leaves saturation. Every deck of the bench uses the KLU solver.

The second deck is an operating point and single-frequency AC runs at the oscillation frequency of each point. A differential AC current into the tank gives the tank impedance with en low (coil, bank, varactor, buffer and divider loads only) and with en high. The loaded Rp to the centre tap is 1/(2 Re Y) with en low. The core's own conductance is the difference of the two admittances. The startup factor is the core's differential conductance divided by the single-ended conductance of the same core with the gates of M3 and M4 moved to an AC ground at vdd (the plain GS-Colpitts of eq. (2)). It is compared with 0.5[1 + (gm3/gm1)(1 + C1/C2)] on the operating-point gm values and the drawn C1/C2.

The trim decks run every band at vctrl 0.40 and 1.30 V, starting at amp = 3. Each run settles for 17 ns from a kick of ±0.02 V and is read over the next 3 ns at 35 steps a cycle (a 28 ns settle gave the same swing and detector level within 1 mV). amp_high and amp_low are read as logic levels against vdd/2, loaded by a logic inverter each. The logic's start-up rule steps the code down from 3 while amp_high is asserted, so it leaves the highest code at which amp_high is clear, or 0. amp_high cannot fall as the tail grows, so the bench finds that code by a search that starts at a guessed code and moves one code at a time, up while amp_high is clear and down while it is asserted, until it holds a code with amp_high clear and the code above with amp_high asserted. The guess scales the swing that the tuning run gives at amp = 3 by the swing ratios of the codes at band 4 and 0.80 V, and compares it with the lowest upper threshold of the detector deck. A wrong guess costs runs but not accuracy, and a point where amp_high falls as the code rises stops the bench. Where amp_low is then asserted, the code above is kept as well, because the lock rule would step up to it. The stress figures and the M1 margin are the worst over every code kept, and the terminal voltages of each device come from the netlist's own vco_core.

A further deck, run before the trim decks, takes band 4 at 0.80 V at each code, for the amplitude at each code and for the power at the code that the start-up rule picks there. The detector deck drives amp_detect alone through 150 Ohm a side from a differential sine about vdd whose amplitude ramps up from 0.15 V at 4 mV/ns, at 1.70, 1.86 and 2.02 GHz, with ib_det from the bias block. Each run stops when the ramp reaches 0.66 V, above the highest upper threshold that the rows allow. Each threshold is the amplitude of tank_p over the two periods before its output crosses vdd/2.

| Figure | Definition |
|---|---|
| startup_gain | n(1−n)(gm1 + (1 + C1/C2)gm3)Rp, lowest of bands 0 and 7 at vctrl 0.40 and 1.30 V |
| startup_gain_ac | the core's small-signal conductance times Rp, same points, for comparison |
| amplitude_law_error_pct | half the peak-to-peak of tank_p against n(1 + 2/π)(2IB)Rp, band 4 at 0.80 V, at the highest of 100, 80 and 60 uA that keeps the tail above its saturation voltage |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | slopes between adjacent points of every band |
| power_mw | core, buffer and amp_detect from vdd, band 4 at 0.80 V, at the code that the trim picks, since the full tail runs only until the trim has settled |
| vgs_max_v, vgd_max_v, vds_max_v | largest \|Vgs\|, \|Vgd\|, \|Vds\| of any vco_core MOSFET after the trim |
| vgb_depleted_max_v | largest \|Vgb\| of any vco_core MOSFET while it has no channel, after the trim |
| m1_saturation_margin_v | least Vth − Vgd of M1 and M2 after the trim |
| trim_cycling_points | points where the lock rule would move the code after the start-up trim |
| amplitude_trimmed_min_v, amplitude_trimmed_max_v | swing of tank_p after the trim, over the same points |
| amplitude_code0_v to amplitude_code3_v | swing of tank_p at each code, band 4 at 0.80 V |
| amp_threshold_high_v, amp_threshold_low_v | thresholds of amp_detect as tank amplitude, one a frequency |
| amp_threshold_ratio | upper over lower threshold, one a frequency |
| amp_threshold_high_spread_mv, amp_threshold_low_spread_mv | spread of each threshold over the three frequencies |

## Results

The table below is from `signoff sim signoff/gincolt.toml vco` at each corner, on the schematic, with the bias block and the divider input in place, at commit 1316971. Each corner's run took 4.4 (tt), 3.7 (ss) and 4.2 (ff) minutes of one core (doc/notes/vco-bench-time.md).

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| f_low_ghz | 1.692 | 1.617 | 1.778 |
| f_high_ghz | 2.001 | 1.921 | 2.071 |
| overlap_pct | 32.7 | 31.7 | 35.0 |
| amplitude_law_error_pct | 7.9 | 12.3 | 17.0 |
| startup_factor_error_pct | 14.4 | 11.0 | 14.8 |
| startup_gain | 3.81 | 2.51 | 6.85 |
| startup_gain_ac | 2.72 | 1.86 | 4.15 |
| kvco_min_mhz_per_v | 46.8 | 47.1 | 46.2 |
| kvco_max_mhz_per_v | 79.5 | 79.1 | 73.4 |
| power_mw | 13.76 (amp 1) | 15.38 (amp 2) | 13.04 (amp 0) |
| vgs_max_v | 1.842 | 1.765 | 1.936 |
| vgd_max_v | 1.842 | 1.765 | 1.936 |
| vds_max_v | 1.810 | 1.722 | 1.900 |
| vgb_depleted_max_v | 2.281 | 2.135 | 2.423 |
| m1_saturation_margin_v | 0.352 | 0.342 | 0.348 |
| trim_cycling_points | 0 | 0 | 0 |
| amplitude_trimmed_min_v | 0.314 | 0.370 | 0.373 |
| amplitude_trimmed_max_v | 0.521 | 0.521 | 0.523 |
| amplitude_code0_v | 0.225 | 0.108 | 0.387 |
| amplitude_code1_v | 0.346 | 0.206 | 0.564 |
| amplitude_code2_v | 0.579 | 0.382 | 0.903 |
| amplitude_code3_v | 0.827 | 0.562 | 1.111 |
| amp_threshold_high_v | 0.548 to 0.550 | 0.545 to 0.546 | 0.550 to 0.552 |
| amp_threshold_low_v | 0.271 | 0.310 to 0.313 | 0.239 to 0.240 |
| amp_threshold_ratio | 2.02 to 2.03 | 1.75 to 1.76 | 2.29 to 2.31 |
| amp_threshold_high_spread_mv | 2.3 | 0.5 | 2.1 |
| amp_threshold_low_spread_mv | 0.6 | 2.1 | 1.3 |

At amp = 3 the core, buffer and detector draw 21.76 mW at typical, but the full tail runs only until the trim has settled, and the trim picks amp = 1 in band 4 at 0.80 V. vgb_depleted_max_v misses the project's 1.98 V at every corner (doc/notes/vco-gate-stress.md). The tuning curves are taken at amp = 3, and a lower code lowers the frequency by up to 0.45%: band 4 at 0.80 V runs at 1.8371, 1.8385, 1.8424 and 1.8454 GHz for amp = 0 to 3 at typical.

At typical, with the bench's own step and amp = 3, the loaded VCO reaches 1.837 GHz in band 3 at vctrl 1.194 V and in band 4 at 0.632 V, and in no other band. Band 4 is the preset for N = 18.37, because its crossing leaves the most room to the window edges.
