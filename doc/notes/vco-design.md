# Oscillator

The oscillator is the gm-boosted differential GS-Colpitts of Hong and Lee ("Low Phase Noise Gm-Boosted Differential Gate-to-Source Feedback Colpitts CMOS VCO", Fig. 1(b)), ported to 1.8 V. The coil's centre tap is tied to vdd, so the tank and the gates of M1 and M2 idle at vdd. M1 and M2 have their drains on the centre tap and their sources on the feedback node between C1 (gate to source) and C2 (source to vss). The boosting pair M3 and M4 takes its gates from the opposite tank node and its drains from the feedback nodes, and the long-channel tail M0 sinks about 8 mA.

spice/vco.sp holds the coil, vco_core and cml_buffer with their wire loads. The tank nodes are brought out because the divider input also hangs on them.

| Port | Direction | Use |
|---|---|---|
| vctrl | in | control voltage, 0.40 to 1.30 V window; frequency rises with vctrl |
| band2, band1, band0 | in | bank code, 0 or vdd; band 0 is the lowest frequency |
| ib_vco | in | 100 uA from the bias block into a diode in vco_core |
| ib_buf | in | 50 uA from the bias block into a diode in cml_buffer |
| en | in | low stops the core by pulling the tail gate to vss |
| tank_p, tank_n | out | tank, for the divider input |
| lo_p, lo_n | out | LO output, 150 fF a side |

## Core

| Device | Size | Note |
|---|---|---|
| M1, M2 | 1000/0.15 um | gm/ID about 15 at 3.9 mA with the source at 0.95 V |
| M3, M4 | 120/0.15 um | gates at vdd, so they run in triode; a wide pair gives more gm3 per mA |
| M0 | 760/1 um | mirror of 76 from a 10/1 um diode, 8 mA from the bias block's 100.7 uA |
| C1, C2 | 6.9 pF each | C1/C2 = 1, n = 0.5 |

The body of every nfet is vss. M1 therefore sees a body bias of about 1 V and a threshold near 0.84 V, which sets the headroom left to M3 and M0 (tail at about 0.68 V).

## Tuning

The bank is binary (units of 1, 2 and 4) of 0.30 pF MIM pairs per side with an 80/0.15 um nfet between the plates. A unit is switched in while its bit is low, so band 0 has every unit in. The plates are pulled to the bit through 100 kOhm, which puts them at 0 V while the switch is on and at vdd while it is off, so the junctions stay reverse biased under the tank swing. A unit with its switch on has a Q of 60 at 2.02 GHz (AC run of one unit at typical), and every bit is made of the same units.

The varactor is made of nfet_01v8 slices (5/0.5 um fingers, source and drain on vctrl) whose gates are coupled to the tank through MIM capacitors and biased through 100 kOhm from a 10 uA res_high_po string. Two slices sit at 0.9 V, one at 1.3 V and three at vdd. The body effect (source at vctrl, body at vss) keeps a slice's transition near vctrl = Vbias − 0.85 V, so no tap can place a transition above about 1.0 V and the slope falls at the top of the window. The three vdd slices are therefore the largest.

Two extra slices are active in bands 0 to 3 only. Their bias is pulled to 0 V while band2 is high, which parks them at their lowest capacitance. Without them the gain would grow with the cube of frequency from the lowest band to the highest.

## Buffer

cml_buffer is an nfet pair (60/0.15 um) with 150 Ohm res_high_po loads and a 4 mA tail mirrored from ib_buf. Its gates are coupled to the tank through 0.2 pF and biased at 1.1 V, so the buffer adds about 55 fF to each tank node.

## Bench

benches/vco.py runs two ngspice decks a corner. The first sweeps every band over vctrl from 0.40 to 1.30 V in 0.10 V steps, with trap and a fixed maximum step of 10.75 ps (1/50 of a 1.86 GHz period). Each run starts from an .ic kick of ±0.1 V on the tank, settles for 14 ns and measures over the next 12 ns. The tuning curves go to tuning.csv. Each tank node carries the divider input (spice/divider_input.sp, its clock output loaded by an estimated 6 fF for the prescaler), and ib_vco and ib_buf come from the bias block. For the amplitude law a bench current source draws 20 or 40 uA off the bias block's ib_vco output, so the tail runs at 80 and 60 uA of reference as well as at the nominal 100 uA.

The second deck is an operating point and single-frequency AC runs at the oscillation frequency of each point. A differential AC current into the tank gives the tank impedance with en low (coil, bank, varactor, buffer and divider loads only) and with en high. The loaded Rp to the centre tap is 1/(2 Re Y) with en low. The core's own conductance is the difference of the two admittances. The startup factor is the core's differential conductance divided by the single-ended conductance of the same core with the gates of M3 and M4 moved to an AC ground at vdd (the plain GS-Colpitts of eq. (2)). It is compared with 0.5[1 + (gm3/gm1)(1 + C1/C2)] on the operating-point gm values and the drawn C1/C2.

| Figure | Definition |
|---|---|
| startup_gain | n(1−n)(gm1 + (1 + C1/C2)gm3)Rp, lowest of bands 0 and 7 at vctrl 0.40 and 1.30 V |
| startup_gain_ac | the core's small-signal conductance times Rp, same points, for comparison |
| amplitude_law_error_pct | half the peak-to-peak of tank_p against n(1 + 2/π)(2IB)Rp, band 4 at 0.80 V, at the highest of 100, 80 and 60 uA that keeps the tail above its saturation voltage |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | slopes between adjacent points of every band |
| power_mw | core and buffer from vdd, band 4 at 0.80 V |

## Results

The table below is from `signoff sim signoff/gincolt.toml vco` at each corner, on the schematic, with the 77-unit tail and with bench current sources and 20 fF estimates in place of the bias block and the divider input. The figures with the bias block and divider input in place are in the datasheet.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| f_low_ghz | 1.692 | 1.617 | 1.776 |
| f_high_ghz | 2.006 | 1.926 | 2.075 |
| overlap_pct | 30.9 | 29.1 | 33.6 |
| amplitude_law_error_pct | 8.1 | 11.6 | 17.6 |
| startup_factor_error_pct | 14.1 | 14.1 | 13.3 |
| startup_gain | 3.86 | 2.61 | 6.90 |
| startup_gain_ac | 2.76 | 1.90 | 4.24 |
| kvco_min_mhz_per_v | 46.3 | 46.0 | 46.0 |
| kvco_max_mhz_per_v | 79.2 | 78.5 | 73.5 |
| power_mw | 21.3 | 19.9 | 22.8 |

At typical, with the bench's own step, the loaded VCO reaches 1.837 GHz in band 3 at vctrl 1.181 V and in band 4 at 0.603 V, and in no other band. Band 4 is the preset for N = 18.37, because its frequency at 0.85 V (1.853 GHz) is the nearest to the target and its crossing leaves 0.20 V to the window edge.
