# Static phase error with fb from the DTC

The pump bench once drove fb through an inverter pair (1/2 um, then 2/4 um) with only the pfd on it, and ref carried only the pfd. Driven that way the pump's static phase error met its ±40 ps at every corner. In gincolt_analog, fb is the DTC's out, which its output NAND lifted through one 2/0.15 um pfet into the DTC's own extracted wiring and latch gates, the pfd, the sign flop and 5 fF of wire, while ref is loaded by the pfd, the sign flop, the DTC's ref input and the logic's clock pin.

## Bench

The static_phase bench (benches/static_phase.py) rebuilds that wiring. The bias block, ref_buffer, pfd, charge_pump and sign_flop are instanced as in gincolt_analog, and the DTC is the extraction of its layout. ref_in comes from a source with 60 ps edges through 50 Ohm, with 3 fF of the logic's clock pin on ref. The DTC's in is driven through copies of the counters' buffer and output stage (0.5/1 um, then 1.5/3 um) from a source with 60 ps edges, and its code lines sit at code 0 through 1 kOhm with 10 fF each. The sign flop is at trim 128, and fb carries 5 fF of wire. vctrl is held by a source whose current is the pump's, so that the charge of each cycle is read directly. Each run holds one edge offset for two cycles and a second offset 30 ps later for two more, and reads the second cycle of each. The static phase error is the fb minus ref offset at the pfd's pins (half-supply crossings) where the net charge of a cycle is zero, on the line through the two readings. A zero more than 15 ps beyond the pair is run again with the pair centred on it. Negative means fb ahead of ref.

The first cycle starts the pump from rest. In scratch runs of the same deck at tt_1v80_27c and 0.85 V, one offset held for twelve cycles read every cycle after the first within 0.3 fC of the settled charge (about 0.6 ps of offset), and a 30 ps step of the offset read its settled charge from the first cycle after the step.

## Fault

fb rises in 243 ps at ff_1v89_m40c, 263 ps at tt_1v80_27c and 303 ps at ss_1v71_85c (20% to 80%), while ref rises in 39 to 57 ps. The pump balances only with fb's half-supply crossing well ahead of ref's, and the slow edge turns the threshold mismatch of the pfd's inputs into time.

The rows below come from `signoff run` of the four static_phase rows alone at commit 063e874 (a configuration holding only them and the corners), on the extracted DTC of layout/dtc.tcl and the schematic of the other blocks, at code 10 with 16 fixed-seed samples, and at the codes that the pump trim rule picks at each corner without mismatch (doc/notes/model-bandwidth-range.md).

| Corner | vctrl | Mean, code 10 | Sigma | Mean - 3 sigma | Picked codes, no mismatch |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 V | -44.1 ps | 6.5 ps | -63.5 ps | -44.0 ps (00), -42.8 ps (01) |
| tt_1v80_27c | 0.85 V | -60.0 ps | 6.5 ps | -79.5 ps | -57.8 ps (00), -58.2 ps (01) |
| tt_1v80_27c | 1.25 V | -66.0 ps | 6.9 ps | -86.6 ps | -65.5 ps (00), -64.9 ps (01) |
| ss_1v71_85c | 0.45 V | -61.3 ps | 8.4 ps | -86.5 ps | -59.5 ps (01) |
| ss_1v71_85c | 0.85 V | -78.7 ps | 7.9 ps | -102.5 ps | -76.1 ps (01) |
| ss_1v71_85c | 1.25 V | -86.5 ps | 8.6 ps | -112.1 ps | -85.3 ps (01) |
| ff_1v89_m40c | 0.45 V | -31.5 ps | 5.1 ps | -46.9 ps | -28.8 ps (00) |
| ff_1v89_m40c | 0.85 V | -47.6 ps | 4.9 ps | -62.3 ps | -45.5 ps (00) |
| ff_1v89_m40c | 1.25 V | -53.6 ps | 5.2 ps | -69.3 ps | -51.4 ps (00) |

Every point misses the -40 ps limit on its lower side except the fast corner's mean at 0.45 V, and the pump code moves the error by about 1 ps.

## Attempt 1

The NAND drove an internal net (latch) that still fed the hold NAND and the keep gate, and two inverters drove out from it, 2/4 um and then 4/8 um. A first stage of 1/2 um switched 176 ps after latch in the layout at typical. The change was drawn in layout/dtc.tcl and passed DRC and LVS (`signoff run signoff/dtc.toml`), but it is not in the repository, because it breaks three of the DTC's rows. Every figure below comes from the extracted block of that change, without mismatch, in runs of this bench (`signoff sim ... static_phase --samples 0`, pump codes 00 and 01) and of the DTC's configuration.

fb rose in 54, 65 and 45 ps at tt_1v80_27c, ss_1v71_85c and ff_1v89_m40c, against ref's 48, 58 and 40 ps. The static phase error moved to 4.1 to -17.4 ps at typical, 9.5 to -18.2 ps at ss and 2.5 to -20.7 ps at ff over 0.45 to 1.25 V. The error still falls by 22 to 26 ps from 0.45 to 1.25 V at each corner, and no sampled run was made.

| DTC row | Limit | Before | After |
|---|---|---|---|
| Largest step, ss_1v71_85c | at most 2.5 ps | 2.30 ps | 2.51 ps |
| Code-sequence difference, tt_1v80_27c | at most 0.5 ps | 0.40 ps | 0.51 ps |
| in margin, ss_1v71_85c | at least 0.5 ns | 0.59 ns | 0.34 ns |
| Span, ff_1v89_m40c | at least 600 ps | 623.4 ps | 625.7 ps |
| Power, ff_1v89_m40c | at most 1.5 mW | 1.437 mW | 1.474 mW |

The buffer adds 196 ps at typical and 257 ps at ss to the delay from in to out, because latch carries about 35 fF of wire and is still lifted by one 2 um pfet, and that delay comes straight off the in margin. A trial at ss alone with the NAND's pfet on mid widened from 2 to 6 um read an in margin of 0.506 ns, a largest step of 2.22 ps, a sequence difference of 0.48 ps and 1.42 mW. The next attempt must win back the in margin with room at every corner, for example by a faster latch or a smaller first stage placed beside it, before the remaining error is centred.

## Fix (attempts 2 and 3): the NAND drives fb

The NAND itself drives fb, with its pfet on mid widened, and det3's nfet, which pulls mid into that gate, widened with it. No stage is added, so the delay from in to out falls instead of growing. The static_phase bench's deck is now also the pump bench's static error deck, so the locked row static_phase_error judges fb from the drawn DTC with 16 samples at every corner and control voltage, and the static_phase bench keeps the rows at the pump codes that the trim picks.

### Attempt 2: 12 um pfet, 2 um det3 nfet (commit 093f8f7)

On the extracted block (`signoff sim signoff/gincolt.toml static_phase --samples 0` at each corner), fb rose in 56 ps at tt_1v80_27c, 68 ps at ss_1v71_85c and 47 ps at ff_1v89_m40c (20% to 80%), against ref's 47, 57 and 38 ps. The path from the divider source to fb at the pfd, less ref's, was 144, 174 and 128 ps shorter than with the 2 um pfet. Every DTC row was met (`signoff sim signoff/dtc.toml dtc`): largest step 2.38 ps, sequence difference 0.485 ps and in margin 0.785 ns at ss.

`signoff sim signoff/gincolt.toml pump --samples 16` at commit cfed1b4, pump code 10, met the row, but off centre:

| Corner | vctrl | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 V | 2.2 ps | 4.4 ps | -11.1 ps | 15.5 ps |
| tt_1v80_27c | 1.25 V | -19.5 ps | 4.7 ps | -33.6 ps | -5.5 ps |
| ss_1v71_85c | 0.45 V | 5.2 ps | 5.8 ps | -12.1 ps | 22.6 ps |
| ss_1v71_85c | 1.25 V | -19.6 ps | 5.7 ps | -36.7 ps | -2.4 ps |
| ff_1v89_m40c | 0.45 V | -1.1 ps | 3.4 ps | -11.3 ps | 9.1 ps |
| ff_1v89_m40c | 1.25 V | -23.0 ps | 3.6 ps | -34.0 ps | -12.1 ps |

The worst point held the -40 ps limit by 3.3 ps, with the middle of the spread about 8 ps early. The error falls by 22 to 25 ps from 0.45 to 1.25 V at every corner, the pump's own drift, so only the middle could move. In trials at ss and 1.25 V without mismatch, a 24 um pfet (fb in 45 ps) moved the error from -17.7 to -3.9 ps, and a 16 um pfet (53 ps) to -8.6 ps, with 13.0 ps at 0.45 V. Near equal slopes the error moves by about 0.65 ps for each picosecond of fb's rise, far more than the 0.23 ps a picosecond between the 263 ps and the 56 ps edge.

### Attempt 3: 16 um pfet, 3 um det3 nfet (commit f20fd94, kept)

An 18 um pfet was tried first. layout/dtc.tcl splits a device wider than 4 um into fingers of equal width, here five of 3.6 um, and `make extract` stopped: signoff's extraction read xop1 as 15 um in the layout against 18 um in the schematic, so the generated device did not carry the asked finger width. 16 um, four fingers of 4 um, extracts as drawn.

fb rises in 44 ps at tt_1v80_27c, 53 ps at ss_1v71_85c and 38 ps at ff_1v89_m40c, against ref's 47, 57 and 39 ps (static_phase bench without mismatch, 0.85 V).

The clean-clone CI run at commit 8e03822 (`bash .ci/run`, extracted DTC and schematic of the rest), pump code 10:

| Corner | vctrl | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 V | 6.5 ps | 4.5 ps | -7.0 ps | 20.0 ps |
| tt_1v80_27c | 0.85 V | -9.2 ps | 4.4 ps | -22.4 ps | 4.0 ps |
| tt_1v80_27c | 1.25 V | -15.3 ps | 4.4 ps | -28.6 ps | -2.0 ps |
| ss_1v71_85c | 0.45 V | 11.2 ps | 5.8 ps | -6.3 ps | 28.7 ps |
| ss_1v71_85c | 0.85 V | -5.9 ps | 5.4 ps | -22.3 ps | 10.4 ps |
| ss_1v71_85c | 1.25 V | -13.5 ps | 5.4 ps | -29.8 ps | 2.8 ps |
| ff_1v89_m40c | 0.45 V | 1.9 ps | 3.4 ps | -8.4 ps | 12.2 ps |
| ff_1v89_m40c | 0.85 V | -14.3 ps | 3.5 ps | -24.8 ps | -3.9 ps |
| ff_1v89_m40c | 1.25 V | -20.3 ps | 3.7 ps | -31.4 ps | -9.1 ps |

The worst points are -31.4 ps (ff, 1.25 V) and 28.7 ps (ss, 0.45 V), within the ±40 ps by 8.6 and 11.3 ps. A scratch run of the same samples on the 16 um block, with the bench's first pair placed for the 12 um block, read within 0.2 ps of these means and 0.5 ps of these sigmas: the zero is read on a line through two offsets, and where the pair falls moves it that much. From 12 to 16 um the means moved by about 6 ps at ss and 3 ps at ff, so a wider pfet would bring ss's upper side towards its limit about twice as fast as it would lift ff's lower side. At the codes that the trim picks, without mismatch (static_phase bench, same run), the error is 7.3 to -15.5 ps at tt (codes 00 and 01), 12.5 to -13.5 ps at ss (01) and 4.0 to -18.8 ps at ff (00).

The DTC's own rows on the extracted block (`signoff sim signoff/dtc.toml dtc --corner C`, commit f20fd94) are all met:

| DTC row | Limit | 2 um pfet | 12 um | 16 um |
|---|---|---|---|---|
| Span, ff_1v89_m40c | at least 600 ps | 623.4 ps | 625.0 ps | 625.8 ps |
| Largest step, ss_1v71_85c | at most 2.5 ps | 2.30 ps | 2.38 ps | 2.15 ps |
| Code-sequence difference, ss_1v71_85c | at most 0.5 ps | 0.47 ps | 0.485 ps | 0.33 ps |
| in margin, ss_1v71_85c | at least 0.5 ns | 0.59 ns | 0.785 ns | 0.80 ns |
| Power, ff_1v89_m40c | at most 1.5 mW | 1.437 mW | 1.394 mW | 1.394 mW |

`signoff run signoff/dtc.toml --only drc,lvs` passes on the drawn change.

With the 12 um pfet, the loop bench's settle run at ss_1v71_85c (`signoff sim signoff/gincolt.toml loop --corner ss_1v71_85c`, commit cfed1b4) stopped 905 ns into the transient with ngspice's 'Timestep too small'. The same run on the 16 um block went through and read a settled error of 1.19 ps. The cause of the stop was not found, and no other run has shown it.
