# DTC: memory of switched-off plates

## Design

The ramp node of the DTC carries 1023 unit capacitors (1 um2 MIM each) whose bottom plates are grounded by nfet switches. A unit that is switched off leaves its plate floating, so that it loads the ramp only through the plate's own junction and overlap capacitance.

## Failure

The first cut held the ramp high from the rising edge of in until its falling edge. The code changes 1 to 2 ns after the reference edge, which is while in is still high, so a plate that was switched off at that moment sat at vss under a ramp at VDD. When in fell, the ramp pulled the plate about 1.4 V below vss, the switch's drain junction and channel clamped it, and the plate recovered only over several cycles. The delay of a code then depended on the codes before it.

| Case at typical | Delay of the first cycle | Delay of the third cycle |
|---|---|---|
| 511 after 128 | 1646.1 ps | 1635.9 ps |
| 512 after 511 | 1636.6 ps | 1644.5 ps |
| 1023 after 512 | 2361.3 ps | 2234.8 ps |

The last row also shows an nfet reset that was too weak to empty 2.7 pF within the low half of in.

## Fix

The ramp is now reset as soon as out has latched. A NAND latch (hold, out) keeps out high until in falls, and the driver gate is NAND(in, hold), so the ramp is back at vss a few hundred picoseconds after the out edge and well before the code changes. A switched-off plate then only ever rises with the ramp and returns to where it was, and the delay of a code repeats to within 0.01 ps whatever code came before it.

A follower nfet that tied each off plate to the ramp was tried first. It removed the memory but put the follower's channel on the ramp (about 1.2 fF a unit at code 0), and the ramp coupled through it into gate lines that were driven more weakly in the thermometer segments than in the binary bits. The step from code 127 to 128 was then 9.4 ps against a 0.8 ps LSB.

## Remaining memory

A switch that turns off kicks its floating plate about 42 mV below vss (gate overlap and channel charge), and the plate stays there for microseconds, while a plate that has never been on sits at vss. The off unit then loads the ramp slightly more. At typical, code 0 reads 0.4 ps later after codes with two segments on than before them. In the code sweep this shows as a larger step wherever many units have just turned off (1.52 ps from code 127 to 128 against a gain of 1.11 ps a code).

Two plate clears were tried and dropped:
- An nfet on every unit, held on by a buffered copy of the driver gate while the ramp is reset, removed the memory. Its 430 um of gate is released only some 100 ps into the ramp, so the off units load it fully for that time. The LSB fell to 0.82 ps, and with the resistor lengthened to restore it the fast corner spanned 579 ps with an INL of 1.48 ps and a fundamental of 0.84 ps.
- One minimum nfet for each group, cleared while in is low, also removed the memory, but its junction does not scale with the group and the step from code 127 to 128 became 2.6 ps.

## Cure

The clear that stands is described with the slow-corner steps (doc/notes/dtc-slow-step.md). It also puts one minimum nfet on every unit, as the first try above did, but it is set once out has latched and released on the falling edge of ref, which comes at least 1.6 ns before in rises. The ramp then starts with every clear device already off and every off plate at the same voltage. The code-sequence difference of the dtc bench bounds what is left of the memory (0.12 to 0.24 ps over the three corners, schematic).
