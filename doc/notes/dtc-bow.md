# DTC: bow from the edge detector

## Design

The ramp is charged from VDD through a res_high_po resistor and a wide pfet, so its crossing of any fixed voltage is linear in the switched capacitance. The delay that the detector adds after that crossing is not, because it grows with the time the ramp takes to overdrive the first inverter, roughly with the square root of the ramp's time constant. Codes that load the ramp more see a slower ramp and a longer detector delay, so the curve bends down (the LSB falls with the code).

## Failure

The first cut used a small inverter (0.5 um and 1 um) that drove the output NAND directly. At typical the curve fell from 1.17 ps a code near code 0 to 0.94 ps a code near code 1023, and over the 509 codes that N = 18.99 uses the INL was 10.4 ps with a fundamental of 4.8 ps, against the project's limits of 1.5 ps and 0.6 ps. A Schmitt trigger was worse, because its trip point sits high on the ramp where the slope is low.

## Fix

Two changes bring the bow inside the limits:
- The detector is a 4 um and 8 um inverter whose only load is a minimum inverter, followed by a second inverter and the output NAND. Its own time constant is short, so the ramp has to move less past the trip point.
- A fixed 25 um by 25 um MIM capacitor on the ramp sets a floor of 1.25 pF, so that the ramp's time constant varies by less than two to one over the codes in use, where the square-root term is nearly straight.

| Step at typical, codes in use | INL | Fundamental |
|---|---|---|
| First cut | 10.2 ps | 4.9 ps |
| Detector made fast | 6.1 ps | 3.0 ps |
| Base capacitor alone | 2.8 ps | 1.6 ps |
| Both | 0.74 ps | 0.42 ps |

The base capacitor raises the delay at code 0 to about 1.1 ns and the power by about 0.2 mW.
