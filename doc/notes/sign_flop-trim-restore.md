# Sign flop: trim node not restored between edges

## Design

The fb input of the sign flop passes through an inverter whose output node (fbl) carries the offset trim, 127 binary-weighted units of a 1 um2 MIM capacitor over a pfet switch, and a second inverter that feeds the sense amplifier. The ref input passes through an equal chain with a fixed load. The timed edge of fbl is its fall, set by the nfet of the first inverter, and its rise restores the node while fb is low.

## Failure

The first cut gave the first inverter a 1 um pfet, chosen so that the nfet alone set the timed edge. With all 127 units on, fbl carries about 500 fF and the pfet's time constant was about 4 ns, so the node had not returned to VDD when the next edge came. Each edge then started lower and came earlier, by more the heavier the load. The threshold moved by only 16 ps from trim 0 to trim 64 and by 84 ps from trim 64 to trim 127, while the first edge of each run, which starts from the operating point, showed the expected 110 ps and 100 ps.

## Fix

The pfet is 8 um (about 1 ns with the full load), and the nfet was widened to 5 um to bring the unit back to about 1 ps. The delay of fbd is now the same on every edge of a run and falls evenly with the trim code.
