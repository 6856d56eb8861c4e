# Model: random jitter by source

## Design

The random jitter is an estimate. Each source is measured at the corner as a density on the offset grid of benches/pll_noise.py, carried to the output by the linear loop of model/loop.py, and integrated from 10 kHz to 50 MHz at N = 18.37. The oscillator's parts are high-passed by 1/(1 + L). Every current into vctrl is referred to the pfd as a time by T/Icp per amp and low-passed by L/(1 + L), as are the edge jitters. The reference source's own noise is left out.

| Source | Measured as | Weight |
|---|---|---|
| vco_tank | .noise of the differential tank current with the tank held at 16 points of its cycle, read at the carrier's offset, through the impulse sensitivity function from 32 charge kicks | less the tail's slow share, below |
| vco_varactor | Hz per volt on each varactor gate, from short transients with the gates of one bias net shifted up and down, and .noise of the gain-weighted sum of all 16 gates with the tank held at vdd | one |
| vco_tail | Hz per amp from the same deck with the tail current shifted by ±50 uA, and the noise of the current that the tail mirror and the bias block deliver, flicker included | one |
| loop_filter | short-circuit noise current of loop_filter into vctrl with the hold released, which is R1's noise through C1 | one |
| pump_always_on | pump output noise with both switches open | one |
| pump_pulsed | the excess with both switches conducting, split into white and flicker parts by the kit's flicker generators | duty d for white, d² for flicker |
| ref_buffer, divider, dtc | .noise at the switching point over the edge's slew | one |

The duty d is the reset delay plus the magnitude of the static error, over the reference period. The replica branch, the mirrors and the amplifier conduct all the time, but their noise reaches vctrl only through the closed switches, so it belongs to the pulsed part. A slow noise current gives each pulse a charge in proportion to its width, so its power goes with d², while white noise adds once for each pulse and goes with d. What reaches vctrl with the switches open is below 0.01 pA/rtHz.

The gate shifts are DC currents of 0.15 uA into every gate of one bias net (tap_lo, tap_mid, vdd, tap_park, band2_b), up and then down, so that the difference cancels the start-up drift that both runs share. The taps are shared and tap_park joins tap_mid in bands 0 to 3, so each run moves the other nets' gates too. The gains come from the linear system of the measured mean gate voltages, which is refused only when its condition number exceeds 100. The gates have no flicker source of their own, because the bias network is res_high_po, which the kit models with thermal noise only. The tail's noise is taken with the tail node held at its own operating point, and the switching pair's and core's devices are removed by the per-device summary of the noise run. The kit's resistors are missing from that summary and stay in the tail's share.

Each source is counted through one path. The tail's noise also reaches the held tank at every point of the cycle. The cycle mean of that coupling weighted by the impulse sensitivity function converts the tail's slow noise into phase, which the measured Hz per amp already counts, so that share (0.3% at typical and ss_1v71_85c, under 0.1% at ff_1v89_m40c) is taken out of the tank term. The impulse sensitivity function alone gives 1.3 MHz/mA at typical against the 1.2 MHz/mA measured, 1.1 against 1.6 at ss_1v71_85c and 0.27 against 3.5 at ff_1v89_m40c. The difference is the conversion of the tail's change of swing into frequency by the varactors and junctions, which a held tank cannot show.

## Failures found and fixed

Finding U9 of the design review, and the smaller points after V5, listed four errors in the earlier estimate. The known-answer deck below found a fifth.

| Failure | Cause | Fix |
|---|---|---|
| No flicker reached the oscillator, which fell at 20 dB a decade from 1 kHz | Only the held-tank .noise was used, and the only slow noise that reaches a held tank is that of the coil's series resistors to the centre tap, 6.5e-21 A²/Hz at every point up to about 10 MHz at typical, which the coil shorts in the running tank | The slow term is dropped and the frequency modulation by the varactor bias and the tail current is added |
| The white floor was taken as the minimum over 1 kHz to 10 GHz | That minimum lies near 4.2 GHz, about 1.4e-22 A²/Hz at typical against 1.7e-22 A²/Hz at the carrier | The floor is read at the carrier's offset |
| Pump flicker weighted by d | The whole on-state noise was weighted by the duty | Split as above |
| R1 and the filter missing | Not measured | loop_filter as above |
| The tank term was 6 dB low | Each kick is a triangle of the kick's width whose peak was the charge over the width, so it carried half the charge that the sensitivity was divided by | The peak is twice the charge over the width. The ideal tank below now meets Leeson within 0.11 dB, where it read 6 dB low |
| The kicks covered part of the cycle only | They were spaced by the channel's nominal period, and an oscillator 0.2% off it walked them over 0.17 to 0.77 of a cycle in a scratch run | The kicks are spaced by the free run's own period |

## Known answer

tests/test_phase_noise.py runs tests/cases/ideal_tank.sp through the same functions as the product code: an ideal tank of 5 nH and 1.5 pF with 600 Ohm across it (1.838 GHz, Q of 10.4) and a noiseless tanh limiter of 1 mA. Rp is then the only noise source, the held tank reads 4kT/Rp at every point, and the result must lie within 1 dB of Leeson's formula with F = 1, 2kT/Ps (f0/(2Q Δf))². It reads -0.11 dB at 1 MHz in under a second. A limiter scale of 10 mV makes each zero crossing shorter than a time step and gave every kick a false lag, so the deck uses 100 mV.

## Measured values

Model bench at commit 6e7abc2 (`signoff sim signoff/gincolt.toml model --corner C --samples 0`), model on block runs of the schematic, estimate.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| Band, vctrl, tail code | 4, 0.685 V, 1 | 6, 0.715 V, 2 | 1, 0.986 V, 0 |
| VCO L(f) at 1 MHz, total | -115.1 dBc/Hz | -110.3 dBc/Hz | -109.0 dBc/Hz |
| tank, varactor, tail | -126.0, -128.0, -115.7 | -125.9, -127.6, -110.5 | -128.3, -125.4, -109.2 |
| Tail gain, measured | 1.21 MHz/mA | 1.55 MHz/mA | 3.48 MHz/mA |
| Tail current noise at 1 kHz and 1 MHz | 23.2 and 1.91 nA/rtHz | 31.5 and 2.72 nA/rtHz | 18.8 and 1.41 nA/rtHz |
| Pump pulsed white, pulsed flicker at 1 kHz | 37.2, 921 pA/rtHz | 36.6, 732 pA/rtHz | 37.8, 1228 pA/rtHz |
| Jitter vco_tank | 0.099 ps | 0.097 ps | 0.061 ps |
| Jitter vco_varactor | 0.078 ps | 0.078 ps | 0.072 ps |
| Jitter vco_tail | 0.321 ps | 0.555 ps | 0.479 ps |
| Jitter loop_filter | 0.055 ps | 0.073 ps | 0.066 ps |
| Jitter pump_always_on | 0.000 ps | 0.000 ps | 0.001 ps |
| Jitter pump_pulsed | 0.190 ps | 0.261 ps | 0.209 ps |
| Jitter ref_buffer, divider, dtc | 0.019, 0.026, 0.072 ps | 0.028, 0.036, 0.114 ps | 0.018, 0.023, 0.069 ps |
| jitter_rms_ps | 0.406 ps | 0.642 ps | 0.540 ps |

The jitter row (at most 1.5 ps, stretch 1.2 ps) is met at every corner, worst 0.642 ps at ss_1v71_85c. The tail's frequency modulation now sets the jitter at every corner. The tail mirror copies the bias block's 100 uA about 34 times at typical (tail code 1), unfiltered, so the bias block's flicker reaches the tank at 23 nA/rtHz at 1 kHz. A filter on the tail mirror's gate is the remedy if the jitter row comes close. The model bench at commit 0921d62, before these changes, gave 0.432 ps at typical, of which 0.421 ps was the pump weighted by d.

The sensitivity runs and the new noise runs add about 50 s of one core a corner (45 to 50 s of it the deck of ten short transients) to a model bench of 6.1 minutes at ss_1v71_85c, 6.3 at typical and 7.7 at ff_1v89_m40c, in runs that shared the machine with other benches. The noise runs as a whole took 127, 120 and 145 s at typical, ss_1v71_85c and ff_1v89_m40c, against 65 s at typical in the run at commit 0921d62 on a quieter machine.
