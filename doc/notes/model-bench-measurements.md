# Model bench: block measurements

## Design

The model bench (benches/pll.py model) measures every block at the corner in short ngspice runs and fills the loop model's parameters from them. The runs that cost most are the oscillator's tuning (a pair of points at vlo and vhi in every band, nine points across the window in the bands that reach 1.82 to 1.90 GHz), the DTC staircase, the sign flop's decisions and the oscillator's phase sensitivity. Together they take 5.0 to 5.7 minutes of one core a corner on a shared machine (runs at commit 12950f6).

## Pump charge gain and the hold path

The loop takes its gain from the charge that the pump delivers into vctrl per ps of edge offset, which a pulse of about 200 ps makes 7% to 18% larger than the DC current and which depends on vctrl. The bench runs the pfd, the pump at each trim and the loop filter with the reference through its buffer and fb through a driver stage, at each of 0.40, 0.625, 0.85, 1.075 and 1.30 V. A bench switch holds vctrl and the top of C1 at the level through the operating point and one settling cycle, and then lets the filter float for three cycles with fb 45 ps early, level and 45 ps late at the pfd's pins. The charge of each cycle is the change of C2·vctrl + C1·vint over one period, with C1 and C2 measured at the corner, and the charge gain is the slope of a line through the three. The zero of the nominal trim (10, 400 uA) at 0.85 V is the static error, and the overlap of up and dn there is the reset delay. The loop bench runs the nominal trim alone, which its decks use.

Each level runs from its own operating point. In a first version all five levels ran in one transient per trim, with the switch moving vctrl between them, and the pump's replica loop was still settling from the 225 mV step two cycles later, which read 1.7 times the DC current at the upper levels and the right figure at the first. A bench switch that held vctrl until 4 ns after each pulse lost the pump's recovery charge in the same way. With the filter floating over whole cycles the charge of the first level agrees with an ammeter in series with the pump's output to 0.01 fC. A fixed maximum step of 20 ps read the gain 2% to 3% high against 5 ps, and 10 ps agreed with 5 ps within 0.3%. The runs now take a 50 ps maximum step with reltol 1e-4, so that the truncation error sets the step around each pulse. On the charge deck of the model bench at tt_1v80_27c (commit 1592529) this read every gain of the four trims and five levels within 0.29% of the 5 ps run (10 ps: 0.26%) and the static error 0.07 ps from it (10 ps: 0.26 ps), in 114 s of processor time against 180 s at 10 ps and 279 s at 5 ps.

The hold path is read from six operating points: vctrl forced 20 mV either side of each preset with that hold applied, and the path's resistance is the change of the top of C1 over the change of current through R1. The largest of the three (363 Ohm at typical and 529 Ohm at ss_1v71_85c) sets the plant's preset settling.

## Run time

At commit ba40bd8 the model bench took 8.7, 8.4 and 9.5 minutes of one core at tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c, with six or more other simulations on the machine, against about 6 minutes before. The charge runs take 163 s at typical (20 transients of 46 ns at a 10 ps maximum step) in place of 27 s for the static-error runs, and the two VCO step runs 79 s in place of 0.5 s for the ac run. The cold starts per band and the second seed of the lock runs add about 20 s of Icarus. The loop bench runs the nominal trim alone (43 s), so it grew by about 1.5 minutes a corner. A 25-step-a-cycle VCO step run and dropping the settling cycle of the charge runs are the first places to save, both untried.

## DTC curve from a staircase

A staircase over all 1024 codes takes 3 to 9 minutes, which the bench cannot afford. The bench runs 79 codes instead (every sixteenth code with the low bits rotating, and both sides of every segment boundary) and fits the delay as a weight for each binary bit and each thermometer segment plus a bow in code² and code³. Against the dtc bench's full curve at tt_1v80_27c (schematic, commit 45efe5b) the fit differs by 0.053 ps rms and 0.25 ps at worst, and it places the largest step at 1.52 ps against 1.55 ps. The fit's residual on the measured codes is printed with every run (0.04 to 0.15 ps rms).

## Failures met

The static error's first run stopped with a zero-charge offset outside the two offsets run. The bench had placed fb 30 ps either side of ref at the sources, but the reference buffer and the fb driver shift the pins by about 160 ps. The sources are now placed from the two edge delays, measured first in a run of their own, so the two runs sit 30 ps either side at the pfd's pins.

The first phase-noise estimate gave -124.5 dBc/Hz at 1 MHz at typical, 12 dB above the estimate from white noise alone. The noise current into the held tank is dominated by the tail, which is white up to about 200 MHz and changes side with the cycle. Adding its density coherently over the cycle ignored that change of sign. The bench now signs the slow part at each point of the cycle by the tail's coupling into the differential current, from an ac run at the same point, and takes the square of the mean of sensitivity times coupling. A symmetric coupling then cancels, as it should, and the estimate is -132.9 dBc/Hz from white noise and -130.0 dBc/Hz in all.

The amplitude detector's thresholds first came from a ramp of 2.4 V/us. The upper threshold read 0.543 V on it and 0.535 V on a ramp half as steep, so the detector's lag was about 1.5% of the reading. The ramp now rises only, from 0.15 to 0.75 V in 1 us, which leaves a lag of about 4 mV.
