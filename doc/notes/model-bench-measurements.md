# Model bench: block measurements

## Design

The model bench (benches/pll.py model) measures every block at the corner in short ngspice runs and fills the loop model's parameters from them. The runs that cost most are the oscillator's tuning (a pair of points at vlo and vhi in every band, nine points across the window in the bands that reach 1.82 to 1.90 GHz), the DTC staircase, the sign flop's decisions and the oscillator's phase sensitivity. Together they take 5.0 to 5.7 minutes of one core a corner on a shared machine (runs at commit 12950f6).

## DTC curve from a staircase

A staircase over all 1024 codes takes 3 to 9 minutes, which the bench cannot afford. The bench runs 79 codes instead (every sixteenth code with the low bits rotating, and both sides of every segment boundary) and fits the delay as a weight for each binary bit and each thermometer segment plus a bow in code² and code³. Against the dtc bench's full curve at tt_1v80_27c (schematic, commit 45efe5b) the fit differs by 0.053 ps rms and 0.25 ps at worst, and it places the largest step at 1.52 ps against 1.55 ps. The fit's residual on the measured codes is printed with every run (0.04 to 0.15 ps rms).

## Failures met

The static error's first run stopped with a zero-charge offset outside the two offsets run. The bench had placed fb 30 ps either side of ref at the sources, but the reference buffer and the fb driver shift the pins by about 160 ps. The sources are now placed from the two edge delays, measured first in a run of their own, so the two runs sit 30 ps either side at the pfd's pins.

The first phase-noise estimate gave -124.5 dBc/Hz at 1 MHz at typical, 12 dB above the estimate from white noise alone. The noise current into the held tank is dominated by the tail, which is white up to about 200 MHz and changes side with the cycle. Adding its density coherently over the cycle ignored that change of sign. The bench now signs the slow part at each point of the cycle by the tail's coupling into the differential current, from an ac run at the same point, and takes the square of the mean of sensitivity times coupling. A symmetric coupling then cancels, as it should, and the estimate is -132.9 dBc/Hz from white noise and -130.0 dBc/Hz in all.

The amplitude detector's thresholds first came from a ramp of 2.4 V/us. The upper threshold read 0.543 V on it and 0.535 V on a ramp half as steep, so the detector's lag was about 1.5% of the reading. The ramp now rises only, from 0.15 to 0.75 V in 1 us, which leaves a lag of about 4 mV.
