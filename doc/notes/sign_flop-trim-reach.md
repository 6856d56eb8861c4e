# Sign flop: trim reach at the fast corner

## Design

The fb input passes through an inverter whose pull-down runs through a res_high_po (0.69 um by 9 um), so that the fall of fbl is an RC edge. The trim load on fbl is 255 binary-weighted units, each a minimum nfet (0.42 um by 0.15 um) with its gate on fbl and its source and drain on a minimum inverter of its own. A unit whose trim bit is clear holds its channel at vss and loads fbl with its whole gate capacitance while fbl falls. A unit whose bit is set sits at vdd, forms no channel and loads fbl with its overlap and depletion capacitance only, so fb reaches the sense amplifier earlier and the threshold moves up with the code. The ref path is a copy of the fb path with 80 units on and 175 off (127 are on at trim 128), because the sense amplifier resolves well into its clock edge.

| Port | Direction | Function |
|---|---|---|
| ref, fb | in | reference and DTC output edges |
| trim7 to trim0 | in | offset trim, 128 is the centre, a higher code moves the threshold later |
| early | out | asserted when fb rose before the threshold |

## Failure

The first cut had a 7-bit trim of 1 um2 MIM units switched by pfets on an nfet-driven node. Its unit followed the corner from 0.55 ps at ff_1v89_m40c to 1.55 ps at ss_1v71_85c. The MIM unit of 1 um2 is dominated by its perimeter term, which moves far more than the area term between the cap corners, and ss pairs a slow nfet with high caps. The range at ff was 67.5 ps, so the trim reached 26 ps below the untrimmed threshold, short of the pump's lock point at -40.9 ps. An eighth bit on the same unit cannot help, because a unit large enough to reach 100 ps either side at ff gives steps above 2 ps at ss.

## Fix

The trim now needs a unit whose size at ss is at most twice its size at ff. A res_high_po in place of the nfet's resistance and the gate capacitance of the trim units in place of MIM give a ratio of 1.24 (1.06 ps against 1.32 ps), since the resistor moves by 35% over the corners and the gate capacitance of a unit by a few percent. One inverter a unit keeps the eight weights exactly binary. The trim must settle within one reference cycle. The bench sets each trim 1.5 ns after the ref edge of the cycle before, as the logic does, and the steps at the major carries (127 to 128 at ss: 1.31 ps against a median of 1.32 ps) show no unsettled bit.

## Results

Schematic, `signoff sim signoff/gincolt.toml sign_flop` at each corner, no mismatch, at commit 5828dd8.

| Figure | Limit | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|---|
| reach_low_ps (threshold at trim 0 below zero) | at least 100 | 156.0 | 162.2 | 141.2 |
| reach_high_ps (threshold at trim 255) | at least 100 | 153.1 | 176.6 | 130.1 |
| offset_ps (trim 128) | -20 to 20 | -1.7 | 6.8 | -5.3 |
| trim_step_max_ps | at most 2 | 1.24 | 1.38 | 1.10 |
| trim_reversals | 0 | 0 | 0 | 0 |
| trim_lsb_ps | | 1.20 | 1.32 | 1.06 |
| power_mw (trim 128) | at most 0.5 | 0.086 | 0.076 | 0.097 |
| errors | 0 | 0 | 0 | 0 |

## Bench

The bench runs four transients. The first sets every trim code in turn with fb alone and ref held low, which gives the delay from the fb pin to the sense amplifier input at each code. The second sweeps fb against ref over ±40 ps in 4 ps steps at trim 128 for a first threshold. The third sweeps fb in 0.5 ps steps about the centre threshold and in 1 ps steps about the thresholds that the delays predict for trim 0 and 255, so that each figure comes from decisions of the flop at that trim. The fourth repeats the check of wrong decisions at the centre. The trim of a cycle is set 1.5 ns after the ref edge of the cycle before (in the first run, after the time at which that edge would come), as the logic sets it.

A lone fb edge, clear of ref, has a delay that wanders by about 0.05 ps from cycle to cycle at reltol 1e-4, which shows as noise in the steps, so the trim sweep runs at reltol 1e-5. With fb and ref together the sense amplifier's clock kicks fbd and delays it by about 7 ps, and the steps near the code where the two edges meet grew by 20%, which is why the sweep keeps them apart. The delays are timed with no ref edge at all, because the edges of ref cost more time steps than the timed edge and moved no delay by more than 0.04 ps when they ran 2 ns behind fb. Its tighter reltol lets the sweep take a maximum step of 200 ps between edges. The decision runs use a 50 ps maximum step and reltol 1e-4, which moves the centre threshold by 0.03 ps against a 5 ps step. A corner takes 1.6 to 2.0 minutes of one core (doc/notes/sign_flop-bench-time.md).
