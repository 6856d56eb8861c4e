# Loop: transistors slower than the model on a phase step

## Failure

In the ten-cycle runs the transistor loop follows a 50 ps reference step more slowly than the edge-by-edge model does. The transistor figures below are from benches/loop_bench.py on the schematic (the runs steady and step). The model's are from model/loop.py's plant_step_response with the gain words and bands of those runs, on block parameters that the model bench measured on a later set of blocks (its new pump and pfd), so the agreement figures are estimates until both run in the same tree.

| Corner | Band | Transistor correction | Model correction | agreement_pct (estimate) |
|---|---|---|---|---|
| tt_1v80_27c | 4 | 30.4% | 36.8% | 17.4% |
| ss_1v71_85c | 6 | 28.5% | 36.1% | 21.0% |
| ff_1v89_m40c | 1 | 45.0% | 61.9% | 27.3% |

The transistor displacement trails the model's from the first edge after the step (0.28 ps against 0.56 ps at typical), so the difference is in the loop's fast gain rather than in its integral path.

## Cause

The model puts the pump's charge on the filter's C2 alone and moves the VCO by its static gain. The VCO's varactor slices hang on vctrl, each in series with its 0.88 pF coupling capacitor to the tank, and add up to about 2 pF to C2's 8.5 pF at typical. Their gates are biased through 93 kOhm from the tap string, so a step of vctrl first moves each gate by part of the step and the full tuning gain builds up over about 95 ns, which is ten reference cycles. Both lower the loop's gain over the ten cycles.

With 2 pF added to C2 in the model alone, the estimated agreement falls to 9.6% at typical and 12.9% at ss, and to 22.3% at ff, where the varactor's bias constant has more weight.

## Status

Open, and listed on signoff/pending (attempt 1: the comparison itself). The model needs the VCO's load on vctrl and its tuning path's time constant, measured by the model bench at each corner.
