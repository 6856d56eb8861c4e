# Pump replica loop

## Failure

The replica amplifier held the dummy node at vctrl, which stops charge sharing, but nothing set the down current against the up current. The up current passed one mirror from the trim sum and the down current two, and the output conductances of the up sources and the down sinks differ, so the two currents crossed near 0.6 V and parted towards both ends of the window. In the pump bench at tt_1v80_27c (trim 01, schematic) the currents were as follows.

| vctrl (V) | up (uA) | dn (uA) |
|---|---|---|
| 0.40 | 390.1 | 381.4 |
| 0.85 | 389.0 | 397.7 |
| 1.30 | 383.8 | 400.4 |

The worst mismatch was 4.2% at 1.30 V. The static phase error reached +39.8 ps (mean plus three sigma of 16 samples) at ss_1v71_85c and 0.45 V, against 40 ps.

## Design

A replica branch copies the up source, the down sink and their steering switches at a tenth of their size (4 of 40 units, 1.6 of 16 um), with its switches always on. Its middle node, rmid, carries the pump's current per unit and sees the pump's drain voltages when it sits at vctrl. A transconductor compares rmid with vctrl and steers a trim current into the down mirror's diode, so that the sinks of the pump and of the replica move together. With rmid held at vctrl the replica's up and down currents are equal by Kirchhoff's law, and the pump's are equal to within the mirrors' match.

| Part | Size | Reason |
|---|---|---|
| Replica node capacitor | 3 pF MIM | dominant pole, with 60 deg left where both input pairs add gain, and small enough for the bounded trim to slew |
| nfet input pair | 4/0.5 um, tail 20% of the diode current | gain in the upper part of the window, and the only pair left above it |
| pfet input pair | 8/0.5 um, tail 27% of the diode current | gain in the lower part of the window |
| Loads | 2/0.5 um pfet and 1/0.5 um nfet diodes, cross-coupled at 0.75 (nfet pair) and 0.85 (pfet pair) | gain of 4 and 6.7 over plain diodes, and no latching in the 48 mismatch samples at ss_1v71_85c |
| Output mirrors | 1:1 into the diode | the two pairs' currents add in the down mirror |

The tails are copies of pbias, so the trim current scales with the pump trim and the bound holds at every setting. The diode keeps the sink gates at low impedance. When vctrl rises past the up source's compliance, rmid cannot follow and the nfet pair, the only one still conducting, lowers the down current by its tail at most, so the pull-down keeps at least 80% of its current. The dummy-node amplifier is unchanged.

The loop gain is taken by injection. The bench copies the corner's charge_pump subcircuit from the netlist that signoff gives, moves the two gates on rmid to a node of their own and places an AC source between the two nodes. Only the pairs' gates load that side and the 3 pF the other, so the ratio of the two voltages is the return ratio.

## Results

The pump bench ran on the schematic at commit 3345e2b, with `signoff sim signoff/gincolt.toml pump --corner C --samples 0` at each corner.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| Worst mismatch, 0.40 to 1.30 V, every trim | 0.25% | 0.49% | 0.31% |
| Loop DC gain, lowest | 30.2 dB | 19.5 dB | 33.8 dB |
| Loop phase margin, worst | 66.6 deg | 69.1 deg | 66.3 deg |
| Down current at 1.5 V against 0.85 V, lowest trim | 96.8% | 94.7% | 98.0% |
| Recovery from vctrl at 1.5 V | 180 ns | 250 ns | 130 ns |
| Recovery after en rises | 0 ns | 0 ns | 0 ns |
| Recovery after a trim step between 00 and 11 | 30 ns | 40 ns | 30 ns |
| Supply at 0.85 V, detector idle, worst trim | 0.93 mA | 0.78 mA | 1.13 mA |
| Static phase error at 0.85 V, no mismatch | -4.3 ps | -0.1 ps | -10.6 ps |
| Largest VCO gain, bands 3 and 7, 0.75 to 1.05 V | 78.7 MHz/V | 78.4 MHz/V | 72.7 MHz/V |
| Reference spur, worst of 0.45, 0.85 and 1.25 V | -85.9 dBc | -85.3 dBc | -86.9 dBc |

A recovery is the time until rmid stays within 1 mV of its settled distance from vctrl, read once a cycle. 1 mV there moves the trim by about 0.5 to 1.5% of the down current at typical. After the overdrive the time is set by the slew of rmid, which the bounded trim current charges at about 2 V/us, and by vctrl returning through R1.

The DC gain misses 30 dB at ss_1v71_85c and 1.30 V, with 25.1 dB at trim 10 and 19.5 dB at trim 11. There the replica's up source reaches the end of its compliance at 1.71 V, and the output resistance of rmid collapses. Every other point has 30 dB or more at every corner, the lowest being 30.1 dB at ss and 30.2 dB at tt, both at 1.30 V. The residual mismatch, which the 30 dB was chosen to hold under 1%, is 0.49% at that corner, so the pump's matching holds where the gain does not.

## Results on the lower ladder

The fixed leg of the trim sum was later cut from 8 to 6 units, so the codes give 240, 320, 400 and 480 uA and 400 uA moved to code 10 (doc/notes/model-bandwidth-range.md, attempt 2). The pump bench ran again on the schematic at commit c5bd9b4, with `signoff sim signoff/gincolt.toml pump --corner C --samples 0` at each corner.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| Up and down current at 0.85 V, code 10 | 388.8, 389.5 uA | 316.7, 317.5 uA | 487.1, 487.9 uA |
| Worst mismatch, 0.40 to 1.30 V, every trim | 0.26% | 0.35% | 0.32% |
| Loop DC gain, lowest | 33.8 dB | 25.1 dB | 34.7 dB |
| Loop phase margin, worst | 65.3 deg | 68.1 deg | 64.6 deg |
| Down current at 1.5 V against 0.85 V, lowest trim | 97.2% | 95.3% | 98.1% |
| Recovery from vctrl at 1.5 V | 180 ns | 250 ns | 130 ns |
| Recovery after en rises | 0 ns | 0 ns | 0 ns |
| Recovery after a trim step between 00 and 11 | 40 ns | 50 ns | 30 ns |
| Supply at 0.85 V, detector idle, worst trim | 0.82 mA | 0.69 mA | 0.99 mA |
| Static phase error at 0.85 V, no mismatch | -4.3 ps | -0.1 ps | -10.6 ps |
| Width of the up and down pulses in lock | 204.1 ps | 245.6 ps | 162.6 ps |
| Reference spur, worst of 0.45, 0.85 and 1.25 V | -85.9 dBc | -85.3 dBc | -86.9 dBc |

The DC gain still misses 30 dB at ss_1v71_85c and 1.30 V, now with 25.1 dB at trim 11 (480 uA) and 30.1 dB at trim 10 (400 uA), the same figures as the same currents gave on the old ladder. The lowest gain at tt_1v80_27c and ff_1v89_m40c lies at trim 11 and 0.40 V. The worst phase margin at tt and ff is at trim 00 and 0.85 V, the new lowest current.

## Static phase error

One run of the sampled row at each corner (`signoff sim signoff/gincolt.toml pump --corner C`, 16 samples at each vctrl, the default draw) gave the following. The ss run was made on the circuit of commit bf9ba97 and the tt and ff runs at commit 3345e2b, which leaves the circuit unchanged. The earlier figures are those of the note on the window ends.

| Corner | vctrl (V) | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Before, worst side (ps) |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 | 9.1 | 4.3 | -3.7 | 21.9 | 28.7 |
| tt_1v80_27c | 0.85 | -6.3 | 3.7 | -17.4 | 4.8 | -17.4 |
| tt_1v80_27c | 1.25 | -11.7 | 4.1 | -24.0 | 0.6 | -19.5 |
| ss_1v71_85c | 0.45 | 14.7 | 6.2 | -4.0 | 33.3 | 39.6 |
| ss_1v71_85c | 0.85 | -2.7 | 5.3 | -18.5 | 13.1 | 22.9 |
| ss_1v71_85c | 1.25 | -9.6 | 5.6 | -26.2 | 7.1 | -20.5 |
| ff_1v89_m40c | 0.45 | 3.4 | 2.8 | -5.1 | 11.9 | 17.8 |
| ff_1v89_m40c | 0.85 | -12.0 | 2.7 | -20.1 | -3.8 | -21.6 |
| ff_1v89_m40c | 1.25 | -17.4 | 3.1 | -26.8 | -8.0 | -25.0 |

Every point holds 40 ps, and the worst is now 33.3 ps against 39.8 ps. The 20 ps aimed at is not reached at either end of the window. The current mismatch is now below 0.5%, about 1 ps of static error at a 200 ps reset pulse, so the remaining slope of 18 to 24 ps between 0.45 and 1.25 V comes from the switches' charge, which changes with vctrl, and not from the currents. The worst point is met by about 17%, close to the 15% that a second draw of samples can move it, so a run with another seed should follow any change to the switches or the detector.

## Time

The nominal run of the bench now measures the currents at four trims, the replica loop at twelve points, three lock points for the spur, three recovery runs and six VCO runs, against one trim, one lock point and two VCO runs before. The currents deck (about 40 s at ff, where every point of its DC sweeps needs gmin stepping) and the run with en rising in lock (about 30 s) take the most. One static error deck of the sampled runs at typical took 9.2 s of processor time against 8.0 s for the same deck of the previous pump, because of the added devices. Processor times of `signoff sim ... -j 1` on the shared machine were as follows.

| Corner | Nominal, before (s) | Nominal, 3345e2b (s) | With samples, before (min) | With samples, now (min) | Sampled runs needing a second run |
|---|---|---|---|---|---|
| tt_1v80_27c | 51 | 207 | about 8.4 | 10.4 | 3 of 48 |
| ss_1v71_85c | 64 | 181 | 8.3 | 13.5 | 8 of 48 |
| ff_1v89_m40c | 77 | 249 | about 8.6 | 11.5 | 2 of 48 |

The earlier figures are those of the note on the pump bench's time, except the typical nominal run, which was run at commit 0921d62. The ss run with samples was made on a machine loaded with other simulations and with a currents deck whose sweeps fell back to source stepping, so it overstates the time. Over the three corners the pump bench grows by about 8 to 10 core-minutes.
