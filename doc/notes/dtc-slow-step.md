# DTC: largest step at the slow corner

## Failure

The code sweep at ss_1v71_85c gave step_max_ps = 5.66 against the specification's 2.5 ps, with a gain of 1.80 ps a code. The curve of that run was overwritten by the next corner's run before the code of the step was read.

The code-to-delay curve of `signoff run signoff/gincolt.toml` at ss_1v71_85c (schematic) then placed the largest steps at the thermometer boundaries, growing with the segment: 895 to 896 was 5.66 ps, 767 to 768 4.10 ps, 639 to 640 2.85 ps and 383 to 384 2.49 ps, against a median step of 1.78 ps. At each of them the seven binary bits switch off together.

## Bench timing

In lock the DTC's out edge meets the reference edge and the code changes 1 to 2 ns later. The first bench raised in 6 ns after the code had settled, so at ss the out edges of the top codes came only 0.5 ns before the next code (0.1 ns once the base load grew to 2 pF), while the ramp was still being reset. The bench now raises in 5 ns after the code has settled, so that the slowest out edge comes 1 ns before the next code.

With that timing the largest step at ss_1v71_85c was 3.22 ps (895 to 896), then 2.57 ps (767 to 768), and the other boundaries gave 2.2 to 2.4 ps against a median step of 1.77 ps (schematic, `signoff sim signoff/gincolt.toml dtc`).

## Cause

Scratch runs at ss_1v71_85c on the schematic, with the delay of each code read after several different codes, showed that the boundary excess is a fixed offset of each code, with a smaller part that depends on the code before. It comes from the voltage at which each switched-off plate starts its ramp. A plate whose switch opens at the code change is kicked to about -0.19 V by the switch's channel charge, while a plate that was already off sits near 0 V. An off plate's share of the ramp's load depends on that start voltage, by about 0.07 ps a unit for each volt. At 895 to 896 the 127 binary units of 895 all start near 0 V, and the 127 of them released at 896 start at -0.19 V, so the step grows by about 1.7 ps.

## Attempts

1. Plate reset before the code change (the ramp reset as soon as out latches, and the bench timing above). It took the worst step from 5.66 to 3.22 ps but left the kick of the code change in place.
2. Switches moved to the top plate (each unit's switch between ramp and the MIM's top plate, bottom plate on vss). Scratch runs gave 12.4 ps at 127 to 128: the nfet switch loses its drive with the ramp near 0.85 V, and the gate's coupling differs from group to group. Not kept.
3. A plate clear, as the plan's review asked. Every plate is grounded from the moment out latches (with ref high) until ref falls, so the code changes while every plate is held at vss, and every off plate starts its ramp from the same release. The clear is a reset-dominant latch on ref and out, driving one minimum clear device on each unit, drawn as the finger next to the unit's switch on the plate's own drain. A first version gated every switch through a driver for each group instead. It cured the steps as well (1.74 to 1.79 ps at every boundary) but its 84 driver devices made the 1,024-code bench 3.3 times slower than the first cut (0.70 s of one core a code at ss against 0.21). The clear devices take it to 0.39 s a code. The clear devices add junction to every off plate, which took 6% off the span, so the driver resistor grew from 8.5 to 9.3 um to keep the span at ff above 600 ps and the gain at typical at the 1.06 ps that the lock bench's gain word assumes.

## Result

With the clear (attempt 3), `signoff sim signoff/gincolt.toml dtc --corner C` on the schematic gives:

| Corner | Span | Largest step | Median step | Gain over the codes of N = 18.99 | Sequence difference |
|---|---|---|---|---|---|
| ss_1v71_85c | 1822.6 ps | 2.05 ps | 1.78 ps | 1.794 ps | 0.24 ps |
| tt_1v80_27c | 1110.1 ps | 1.23 ps | | 1.089 ps | 0.12 ps |
| ff_1v89_m40c | 633.9 ps | 0.81 ps | | 0.620 ps | 0.19 ps |

Every boundary step at ss now lies within the spread of the other steps, and the largest steps fall at no particular code, which is the simulator's own scatter of about 0.2 ps at the bench's tolerances (a run at reltol 1e-5 and a 5 ps step moves single steps by up to 0.15 ps). The sequence difference is the largest distance between a code's delay along the N = 18.99 code sequence, which falls 3 codes a cycle and jumps back every 100 cycles, and its delay on the staircase, so it bounds what a code keeps of the code before it. Power stays at 0.91 to 0.97 mW. The drawn block is judged on its extracted netlist in signoff/dtc.toml.
