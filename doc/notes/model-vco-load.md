# Model: the oscillator's load on vctrl

## Design

Each varactor slice of vco_core has its channel on vctrl and its gate coupled to the tank through a MIM capacitor (0.88 pF in slices 0 to 5), with the gate biased through 93 kOhm from the tap string or vdd. A change of vctrl divides between the varactor and the coupling capacitor, so only part of it reaches the varactor at once. The rest follows as the bias resistor charges the gate, with a time constant of R(Cvar + Ccc) plus the tap string's own resistance. vctrl sees the varactor in series with its coupling capacitor at the reference rate and the whole varactor at low frequency, beside the fixed junction and overlap capacitance of the slices.

The model bench measures this in two transients of the vco level, with its divider input and LO load, at the band, control voltage and tail code of N = 18.37 (benches/pll_blocks.py vco_load). The tank starts from a kick and runs for 28 ns, and in the first run vctrl then steps by 40 mV across the lock voltage in 100 ps and is held for 320 ns more, at the fixed step of the tuning runs. The second run holds vctrl, and every figure comes from the difference of the two, because the tank is still settling when the step comes (at ff_1v89_m40c its frequency falls by about 10 kHz a ns then, and a single run read a lag of 358 ns). The tank's frequency is read over windows of eight cycles and the charge that the step draws from the vctrl source over the same windows.

| Parameter | Taken as |
|---|---|
| vco_lag | τ of f0 + Δf(1 - (1 - share) exp(-t/τ)) fitted to the frequency after the step |
| vco_fast_share | the frequency change at once over the settled change, from the same fit |
| vco_load | the charge drawn at once per volt, from a fit of the charge with the same τ |
| vco_load_slow | the further charge drawn with τ per volt |

A share above 1 (the tuning overshoots) up to 1.02 is taken as 1, and beyond that, or with a falling frequency, a share of 0 or a negative load, the bench stops. In the plant the pump charges C2 and vco_load at once and vco_load_slow through a resistance that gives it the time constant vco_lag. The voltage on that slow part is the lagging share of the tuning, so the VCO runs at the tuning curve's frequency for share·vctrl + (1 - share)·vslow. The linear loop (model/loop.py) takes the same network, with the tuning transfer (1 + s·share·τ)/(1 + sτ).

An ac run about the operating point, which the bench used before, holds the tank at rest, where the slices on vdd are inverted and those on tap_lo are depleted. With the tank oscillating the gates swing with it, and the varactors follow a step of vctrl faster than the ac run says. One set of values serves every channel of the corner.

## Measured values

Model bench at commit ba40bd8 (`signoff sim signoff/gincolt.toml model --corner C`), schematic.

| Corner | Band, vctrl, tail code | vco_load | vco_load_slow | vco_fast_share | vco_lag |
|---|---|---|---|---|---|
| tt_1v80_27c | 4, 0.685 V, 1 | 1.971 pF | 0.211 pF | 0.934 | 200.7 ns |
| ss_1v71_85c | 6, 0.715 V, 2 | 1.946 pF | 0.152 pF | 0.933 | 188.0 ns |
| ff_1v89_m40c | 1, 0.986 V, 0 | 1.570 pF | 0.144 pF | 0.884 | 76.6 ns |

The ac run of the model bench at commit 4dd8700 gave, at the same points, 1.942, 1.960 and 1.674 pF at once, 0.199, 0.159 and 0.198 pF more, shares of 0.855, 0.875 and 0.847 and lags of 112.5, 138.5 and 77.6 ns. With the tank running, more of a step reaches the varactors at once and the rest follows more slowly. At typical the difference of the two runs is 1.974 MHz 4 ns after the step, 1.991 MHz at 40 ns and 2.075 MHz at 320 ns, so the slow part itself holds a faster and a slower time constant, which the single exponential averages. A single run with the step alone read shares of 0.951, 1.000 and 0.942 and lags of 63, 50 and 358 ns, because the run without the step drifts by up to 40 kHz over the same time.

## Failure: phase margin below 55 deg

With the load and lag, the model bench misses the specification's phase margin of 55 deg at typical and slow (schematic, commit 4dd8700, attempt 1). The load lowers the filter's pole by about a fifth and costs about 3 deg, and the lag costs about 3 deg more at crossover. The bands in use now have nine curve points, which moves the gain at some lock points by up to 12%, so the table separates the two changes. The figures before are those of the clean-clone CI run at commit cceb70f, the middle columns come from the parameter sets of commit 4dd8700 with the load taken out, and the figures after are the model bench's at commit 4dd8700. Each channel keeps the band and pump trim that the logic chose in that run.

| Corner | N | Bandwidth before | Nine points, no load | Bandwidth after | Phase margin before | Nine points, no load | Phase margin after |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 18.2 | 1.181 MHz | 1.259 MHz | 1.159 MHz | 62.3 deg | 61.9 deg | 54.8 deg |
| tt_1v80_27c | 18.37 | 0.909 MHz | 0.867 MHz | 0.821 MHz | 62.6 deg | 62.4 deg | 56.1 deg |
| tt_1v80_27c | 18.6 | 1.251 MHz | 1.344 MHz | 1.231 MHz | 62.0 deg | 61.5 deg | 54.3 deg |
| tt_1v80_27c | 18.99 | 1.063 MHz | 1.136 MHz | 1.055 MHz | 62.6 deg | 62.4 deg | 55.4 deg |
| tt_1v80_27c | 19.0 | 1.062 MHz | 1.135 MHz | 1.054 MHz | 62.6 deg | 62.4 deg | 55.4 deg |
| ss_1v71_85c | 18.2 | 1.108 MHz | 1.121 MHz | 1.035 MHz | 60.9 deg | 60.8 deg | 54.4 deg |
| ss_1v71_85c | 18.37 | 0.993 MHz | 0.942 MHz | 0.880 MHz | 61.8 deg | 62.1 deg | 55.9 deg |
| ss_1v71_85c | 18.6 | 1.139 MHz | 1.147 MHz | 1.057 MHz | 60.7 deg | 60.6 deg | 54.2 deg |
| ss_1v71_85c | 18.99 | 0.969 MHz | 0.970 MHz | 0.905 MHz | 61.9 deg | 61.9 deg | 55.6 deg |
| ss_1v71_85c | 19.0 | 0.969 MHz | 0.970 MHz | 0.904 MHz | 61.9 deg | 61.9 deg | 55.7 deg |
| ff_1v89_m40c | 18.2 | 0.888 MHz | 0.886 MHz | 0.854 MHz | 60.7 deg | 60.7 deg | 55.2 deg |
| ff_1v89_m40c | 18.37 | 1.195 MHz | 1.336 MHz | 1.256 MHz | 62.5 deg | 62.6 deg | 55.8 deg |
| ff_1v89_m40c | 18.6 | 1.245 MHz | 1.105 MHz | 1.052 MHz | 62.6 deg | 62.2 deg | 56.0 deg |
| ff_1v89_m40c | 18.99 | 1.290 MHz | 1.153 MHz | 1.094 MHz | 62.6 deg | 62.4 deg | 56.0 deg |
| ff_1v89_m40c | 19.0 | 1.290 MHz | 1.152 MHz | 1.094 MHz | 62.6 deg | 62.4 deg | 56.0 deg |

On the parameter sets of commit edcac09 (five curve points), a C2 smaller by vco_load brings N = 18.6 back to 57.8 deg at typical and 57.3 deg at ss, and a lag of a third (a smaller gate bias resistor) to 56.5 and 55.4 deg. C2 is now four MIM cells instead of five, so that C2 and the varactors make up the planned 8.5 pF, and the model bench then gives 56.9 deg or more at every corner (doc/notes/loop-filter-c2.md, commit ddd8d42).

## Failure: a held channel at ff settled late in the logic bench

On the parameter sets of commit edcac09 (five curve points with the load) the logic bench failed one case of 110. cold_start_ff_18.998 settled at 31.91 us against the 30 us limit, where it settled at 27.46 us on the sets without the load. The channel is trained at F = 63488 and then held, and its gain word ended at 52530, about 0.5% below the words of the same run with the plant's noise seeded 2 and 3 (52832 and 52784, settling at 24.0 and 23.7 us). The offset stepped by 5.1 ps at cycle 3190, at one of the accumulator's wraps (every 500 cycles on this channel), where a gain word off its best value leaves a step, and that step fell outside the 5 ps of the settled mean. Nothing else moved there (gain word, sign flop trim, tail code and state were constant).

On the sets of commit 4dd8700 (nine curve points with the load) the logic bench passes 110 of 110, and the same case settles at 24.64 us with a gain word of 52957. The margin on the held channels at ff is therefore a few microseconds and depends on where the gain word ends.
