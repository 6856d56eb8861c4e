# DTC: bow from the edge detector

## Design

The ramp is charged from VDD through a res_high_po resistor and a wide pfet, so its crossing of any fixed voltage is linear in the switched capacitance. The delay that the detector adds after that crossing is not, because it grows with the time the ramp takes to overdrive the first inverter, roughly with the square root of the ramp's time constant. Codes that load the ramp more see a slower ramp and a longer detector delay, so the curve bends down (the LSB falls with the code).

## Failure

The first cut used a small inverter (0.5 um and 1 um) that drove the output NAND directly. At typical the curve fell from 1.17 ps a code near code 0 to 0.94 ps a code near code 1023, and over the 509 codes that N = 18.99 uses the INL was 10.4 ps with a fundamental of 4.8 ps, against the project's limits of 1.5 ps and 0.6 ps. A Schmitt trigger was worse, because its trip point sits high on the ramp where the slope is low.

## Fix

Two changes bring the bow inside the limits:
- The detector is a 4 um and 8 um inverter whose only load is a minimum inverter, followed by a second inverter and the output NAND. Its own time constant is short, so the ramp has to move less past the trip point.
- A fixed MIM capacitor on the ramp (25 um by 25 um, 1.25 pF, in this step) sets a floor, so that the ramp's time constant varies by less than two to one over the codes in use, where the square-root term is nearly straight.

| Step at typical, codes in use | INL | Fundamental |
|---|---|---|
| First cut | 10.2 ps | 4.9 ps |
| Detector made fast | 6.1 ps | 3.0 ps |
| Base capacitor alone | 2.8 ps | 1.6 ps |
| Both | 0.74 ps | 0.42 ps |

The base capacitor raises the delay at code 0 to about 1.1 ns and the power by about 0.2 mW.

## Fast corner

The unit capacitor is smallest at ff_1v89_m40c, so N = 18.99 uses the most codes there (830 against 481 at typical and 296 at ss), and the ramp's time constant spans the widest ratio. With the 1.25 pF base the fundamental at ff was 0.6003 ps against the project's 0.6 ps (0.42 ps at typical, 0.33 ps at ss), with the bench on a 200 ps maximum step. Part of that figure came from the bench. A 200 ps step reads the ramp of code 1023 0.28 ps early at ff and that of code 0 on time (against a run at 5 ps and reltol 1e-5), which is a bow of its own.

The base capacitor was raised, since the square-root term falls roughly as the base load to the power 1.5. The table gives the schematic at ff_1v89_m40c, on the dtc bench unless said otherwise.

| Attempt | Bench step | INL | Fundamental |
|---|---|---|---|
| 25 um by 25 um (1.25 pF), first cut | 200 ps | 1.10 ps | 0.600 ps |
| 30 um by 30 um | 50 ps | 0.85 ps | 0.44 ps |
| 32 um by 32 um (2 pF) | 100 ps | 0.85 ps | 0.45 ps |

The 32 um by 32 um capacitor was kept, and every corner now meets the row with margin. The table gives the schematic, `signoff sim signoff/gincolt.toml dtc` at each corner, no mismatch. It adds about 0.4 ns to every delay at ss (code 0 at 1.99 ns and code 1023 at 3.81 ns) and about 0.1 mW. The curve at ff runs from -0.75 ps at the low codes through +0.4 ps in the middle to -0.4 ps at the top, so the bow is still the detector's.

| Figure | Limit | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|---|
| inl_fundamental_ps | at most 0.6 | 0.34 | 0.28 | 0.45 |
| inl_ps | at most 1.5 | 0.64 | 0.57 | 0.85 |
| span_ps | at least 600 | 1118 | 1815 | 649 |
| gain_ps_per_code | 0.515 to 3.51 | 1.099 | 1.788 | 0.635 |
| power_mw | at most 1.5 | 0.73 | 0.78 | 0.67 |

The fundamental depends on the simulator's tolerance by a few hundredths of a picosecond. At ff, reltol 2e-4 read 0.49 ps where reltol 1e-4 read 0.45 ps, most of it in the first 32 codes of the sweep, where the floating plates of the upper bits have not been switched yet. The bench keeps reltol 1e-4.

One cycle at code 1023 before the sweep was tried, so that every plate would have been switched once. It switched off the plates of the upper segments, which N = 18.99 never uses at ss, and their recovery from about 42 mV below vss lifted the first 64 codes by up to 1 ps at ss_1v71_85c (INL 1.34 ps, fundamental 0.40 ps). The sweep therefore starts at code 0 from rest, which is how those plates sit in operation.
