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

A replica branch copies the up source, the down sink and their steering switches at a fifth of their size (8 of 40 units, 3.2 of 16 um), with its switches always on. It was a tenth until attempt 3, and the figures before that section are those of the tenth-size replica. Its middle node, rmid, carries the pump's current per unit and sees the pump's drain voltages when it sits at vctrl. A transconductor compares rmid with vctrl and steers a trim current into the down mirror's diode, so that the sinks of the pump and of the replica move together. With rmid held at vctrl the replica's up and down currents are equal by Kirchhoff's law, and the pump's are equal to within the mirrors' match.

| Part | Size | Reason |
|---|---|---|
| Replica node capacitor | 6 pF MIM (3 pF at a tenth) | dominant pole, with 60 deg left where both input pairs add gain, and small enough for the bounded trim to slew |
| nfet input pair | 4/0.5 um, tail 20% of the diode current | gain in the upper part of the window, and the only pair left above it |
| pfet input pair | 8/0.5 um, tail 27% of the diode current | gain in the lower part of the window |
| Loads | 2/0.5 um pfet and 1/0.5 um nfet diodes, cross-coupled at 0.75 (nfet pair) and 0.85 (pfet pair) | gain of 4 and 6.7 over plain diodes, and no latching in the 48 mismatch samples at ss_1v71_85c |
| Output mirrors | 1:1 into the diode | the two pairs' currents add in the down mirror |

The tails are copies of pbias, so the trim current scales with the pump trim and the bound holds at every setting. The diode keeps the sink gates at low impedance. When vctrl rises past the up source's compliance, rmid cannot follow and the nfet pair, the only one still conducting, lowers the down current by its tail at most, so the pull-down keeps at least 80% of its current. The dummy-node amplifier is unchanged, except for its pfet half (attempt 3). The replica's up switch is split into a fixed and a regulated part, as described under attempt 3.

The loop gain is taken by injection. The bench copies the corner's charge_pump subcircuit from the netlist that signoff gives, moves the two gates on rmid to a node of their own and places an AC source between the two nodes. Only the pairs' gates load that side and the replica node capacitor the other, so the ratio of the two voltages is the return ratio.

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

## Attempt 2 (met, not merged)

This attempt meets the gain at every corner but was kept out of the pump's netlist, for the reason given under the sampled static phase error below. Its commits are lost, and attempt 3 rebuilds it from this description. The replica's up switch is split into a fixed part and a regulated part, and an amplifier holds ru at the pump's own nu. Near vctrl 1.30 V at ss_1v71_85c the up source has about 0.27 V across it against a vdsat of 0.2 V, so it sits at its knee with an output conductance four times that at 0.85 V. With a plain copy of the switch, the replica node then sees about 150 kOhm, against 5 MOhm from the down side, where the down switch acts as a cascode. Once ru follows nu, which depends on vctrl and not on rmid, the up side no longer loads rmid, and the replica's up source still sees the pump source's voltage, to within about 1 mV.

```
        vdd                               vdd
         |                                 |
pbias --[xrpcs, 4 x 8/1]          pbias --[xpcs, 40 x 8/1]   (pump)
         |                                 |
         ru ----------+                    nu ---> xsuo, xsud
         |            |
 vss --o[xrsu 1.36]  [xrc 0.48]o-- rg
         |            |
         +--- rmid ---+

 ru --[xrga]  1/1 nfet pair, 3.2 uA tail,  --- ra ---[xrgn 0.5/1, 2 uA pull-up]--- rg
 nu --[xrgb]  4/0.5 pfet mirror                 7 x 7 um miller capacitor, ra to rg
```

| Part | Size | Reason |
|---|---|---|
| Fixed part of the up switch (xrsu) | 1.36/0.15 um, gate at vss | 0.85 of the tenth-size copy, so that the regulated part always has current to add, with 3 sigma of mismatch between the two |
| Regulated part (xrc) | 0.48/0.15 um | at most 0.3 of the copy, so that a disturbance of nu can move ru only so far |
| First stage | 1/1 um nfet pair at 1.6 uA each, 4/0.5 um pfet mirror | tail and drains saturated with nu between 1.15 and 1.65 V |
| Second stage | 0.5/1 um nfet, 2 uA pfet pull-up from pdiode | its gate rests near the mirror diode, so the first stage's systematic offset stays near 1 mV |
| Miller capacitor | 7 x 7 um MIM, about 0.1 pF | regulation far faster than rmid's pole, with the replica loop's margin unchanged |

An offset of ru against nu moves the replica's up current by the source's output conductance, 2 to 8 uS for the four units, so 1 mV of offset is at most 0.02% of the current. The first stage and the pull-up take 5.2 uA from ib_amp's mirrors.

The pump bench ran on the schematic at commit 9bb3cb7, with `signoff sim signoff/gincolt.toml pump --corner C --samples 0` at each corner. The figures before are the same command at commit 2ec0cd7.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c | Before (tt, ss, ff) |
|---|---|---|---|---|
| Loop DC gain, lowest | 34.1 dB | 33.4 dB | 35.1 dB | 33.8, 25.1, 34.7 dB |
| Loop DC gain at 1.30 V, trim 11 | 54.4 dB | 49.0 dB | 56.1 dB | 33.9, 25.1, 39.0 dB |
| Loop phase margin, worst | 65.3 deg | 68.1 deg | 64.6 deg | 65.3, 68.1, 64.6 deg |
| Worst mismatch, 0.40 to 1.30 V, every trim | 0.23% | 0.28% | 0.30% | 0.26, 0.35, 0.32% |
| Down current at 1.5 V against 0.85 V, lowest trim | 96.6% | 94.3% | 97.7% | 97.2, 95.3, 98.1% |
| Recovery from vctrl at 1.5 V | 180 ns | 240 ns | 130 ns | 180, 250, 130 ns |
| Recovery after en rises | 0 ns | 0 ns | 0 ns | 0, 0, 0 ns |
| Recovery after a trim step between 00 and 11 | 40 ns | 50 ns | 30 ns | 40, 50, 30 ns |
| Supply at 0.85 V, detector idle, worst trim | 0.824 mA | 0.691 mA | 0.997 mA | 0.818, 0.685, 0.990 mA |
| Static phase error at 0.85 V, no mismatch | -4.5 ps | -0.3 ps | -10.5 ps | -4.6, -0.4, -10.6 ps |
| Width of the up and down pulses in lock | 204.1 ps | 244.7 ps | 162.1 ps | 204.2, 245.0, 162.2 ps |
| Reference spur, worst of 0.45, 0.85 and 1.25 V | -86.0 dBc | -85.3 dBc | -87.1 dBc | -86.0, -85.2, -87.1 dBc |

With the change, the lowest gain lies at trim 11 and 0.40 V at every corner, where the up side was never the limit. Two figures are worse. The down current at 1.5 V is lower by 0.4 to 1.0 points, because above the window the amplifier turns the regulated part off to raise ru towards nu, which leaves 0.85 of the former switch and rmid a little lower, so the bounded trim takes a little more of the down current. The supply rises by the amplifier's 5 to 7 uA.

### Sampled static phase error

The sampled row at ss_1v71_85c (`signoff sim signoff/gincolt.toml pump --corner ss_1v71_85c`, 16 samples at each vctrl, the default draw, commit 9bb3cb7) reads 41.4 ps at 0.45 V (mean 19.2 ps, sigma 7.4 ps) against 40 ps and 33.1 ps at commit 2ec0cd7. The points at 0.85 and 1.25 V are met. The new devices change the mismatch numbers that every later device of the netlist draws, the loop filter's capacitors among them, so a draw of the new circuit is not the same draw of the old one. To compare like with like, the same netlist was run with the regulated part's gate at vdd and the fixed part back at 1.6 um, which is the former replica with the amplifier idle and the same draws (`--at vctrl=0.45`, schematic):

| Draw | Attempt 2 (ps) | Same netlist, former replica (ps) | Commit 2ec0cd7 (ps) |
|---|---|---|---|
| default | 41.4 | 41.3 | 33.1 |
| `--seed 1` | 32.3 | 32.5 | not run |
| `--seed 3` | 44.5 | 44.5 | 38.1 |
| `--seed 7` | 35.9 | 36.0 | 37.3 |

On equal draws the regulation moves the mean plus three sigma by 0.2 ps at most, so the change of the default draw comes from the draw. The row was met by 17% before and is met or missed by the draw alone at this point, as the tool notes (Crossings and second draws) warn for rows met within about 15%. It would miss at the default draw, and it is a row already met, so the change stays out of the netlist until the static error at 0.45 V has a margin that a new draw cannot take away. The pump bench's figures in the rest of this note and in the datasheet are those of the netlist without it.

### Tried and not kept

Up mirror units of 24/1 um instead of 8/1 um (pump, replica, down mirror feed and transconductor tails together, with the nfet pair's loads at l = 0.4 um) lowered vdsat to 0.13 V. A run of the same bench at ss on that circuit, not committed, gave 32.8 dB with every loop and recovery figure as good or better except 260 ns from the overdrive. The pump's static phase error at 0.85 V moved from -0.4 to +14.9 ps at ss, however, since the pump's own source grew threefold with the replica's, so the change was dropped.

The next two were scratch runs of the bench's own decks on the schematic, kept only in the run folder. A fully regulated switch, 12.8/0.15 um with a diode clamp on its gate, gave 49 dB at ss but took 290 ns to recover from the overdrive. After the release the dummy node swings by up to 0.33 V from vctrl for about 150 ns, nu follows it while the detector is idle, and a switch of that size let ru follow nu far enough to move rmid by 7 mV. The fixed part and the small regulated part bound that reach, and the recovery is now 240 ns.

A reference made of one source unit and a 0.42/0.16 um switch into rmid, with the other three units regulated to it, gave no gain, because the reference itself follows rmid through its switch.

## Attempt 3 (merged)

The static error's spread was traced to its devices first, then the largest shares were given area, and then the split up switch of attempt 2 was rebuilt and merged. Every figure in this section is schematic.

### Sources of the spread

The kit's mismatch model (combined/continuous/models_global.spice and models_fet.spice of sky130A) draws one threshold offset for each MOSFET instance and nothing else. Its sigma is 3.356 mV um for nfet_01v8, times a geometry factor of 1.0 to 2.4 for the sizes here, and 5.856 mV um for pfet_01v8, divided by the square root of w times l times the instance's multiplier. The oxide term is commented out in those files, and the MIM capacitors' term is below 0.01% for the loop filter's sizes. Resistors were not run.

The sensitivity of the static error to each device was taken on the deck that the pump bench runs for the static error at ss_1v71_85c and vctrl 0.45 V, on the nominal models, at commit 6c96cde. A scratch copy of the netlist placed a source in series with one device's gate, set to that device's own sigma, and the bench's own static error search was run. A zero-volt source alone moves the result by -0.140 ps, the same for every device without influence, and that offset is taken out. 219 devices were run: every MOSFET of the detector, the pump and the loop filter, and 31 of the bias block's. The reference buffer and the bench's own fb inverters were not. The root sum of squares of the shifts is 6.38 ps, against 6.2 ps sampled at commit 2ec0cd7.

| Device | Block and role | Size (um) | Sigma (mV) | Shift per sigma (ps) | Share of variance |
|---|---|---|---|---|---|
| xrncs | pump, replica sink | 4/1 x 4 | 0.92 | -2.77 | 18.8% |
| xrpcs | pump, replica up source | 8/1 x 4 | 1.04 | -2.36 | 13.7% |
| xsuo | pump, up switch to vctrl | 16/0.15 | 3.78 | +1.54 | 5.8% |
| xnri1 | detector, ref input inverter | 1/0.15 | 20.4 | -1.53 | 5.8% |
| xsud | pump, up switch to dummy | 16/0.15 | 3.78 | -1.48 | 5.4% |
| xgwn1 | pump, dn_g pull-down | 1/0.15 | 20.4 | -1.47 | 5.3% |
| xnfi1 | detector, fb input inverter | 1/0.15 | 20.4 | +1.23 | 3.7% |
| xpbi, xpai | detector, output inverters | 4/0.15 | 7.56 | -1.04, +1.02 | 2.7%, 2.6% |
| xp2b, xp2a | pump, replica amplifier's pfet pair | 16/0.5 | 2.07 | +0.98, -0.97 | 2.4%, 2.3% |
| xn2a, xn2b, xn2ao, xn2bo, xpz2, xpz2o | pump, that pair's mirrors | 2/1 nfet, 4/1 pfet | 2.80, 2.93 | 0.72 to 0.90 | 10.1% together |
| xncs, xpcs | pump, down sinks and up source | 4/1 x 40, 8/1 x 40 | 0.29, 0.33 | +0.89, +0.74 | 2.0%, 1.4% |

By group, the replica against the pump's own mirrors holds 35.9% of the variance, the detector 30.1%, the replica amplifier's pfet half 14.8%, the two up switches 11.2%, xgwn1 5.3% and the rest of the pump 2.7%. The replica's mismatch enters directly, because the replica loop makes the replica's up and down currents equal, so any error of the replica's source or sink against the pump's becomes a mismatch of the pump's currents. At 0.45 V only the amplifier's pfet pair conducts, so that half alone sets the offset of dummy against vctrl.

The ranking was checked on the sampled deck. The threshold offset that each of the 40 largest devices drew in each of the 16 samples at 0.45 V (the default draw, commit 9b28e71) was read back from the kit's models, and the shifts per volt above predicted each sample's static error with a correlation of 0.978 and a residual of 1.5 ps rms, against 5.9 ps rms for the samples themselves. With `--seed 7` the figures are 0.985 and 1.3 ps against 6.7 ps.

### Area

Three ways of giving the replica area were tried in scratch copies at ss_1v71_85c before one was kept.

| Change | Result |
|---|---|
| Replica units at twice w and l (16/2 um source, 8/2 um sink), the pump's at 8/1 and 4/1 um | the longer sink carries far less than the pump's per unit, the replica loop sits at its bound, and the down current at 0.85 V and code 10 is 189.7 uA against 316.7 uA up |
| Every unit of both mirrors (pump, replica, diodes and transconductor tails) at twice w and l | nominal static error 27.7 ps at 0.45 V and +5.9 ps at 0.85 V, against 18.0 and -0.4 ps, from the doubled capacitance on nu and nd |
| Replica units as two 8/1 um (and 4/1 um) devices in series, 8 in parallel | nominal static error 27.4 ps at 0.45 V and 11.4 ps at 0.85 V, because the stack does not carry half a unit's current |

The kept change gives the replica eight of the pump's units in place of four (a fifth), with 3.2 um switches and 6 pF on rmid, which by design leaves the replica loop's gain, crossover and slew as they were. It halves the replica's share of the variance and leaves the pump's nodes as they were, and with the amplifier change below the nominal static error at 0.45 and 0.85 V is 18.2 and -0.3 ps (18.0 and -0.4 ps before). The supply rises by the replica's extra current, 44 uA at tt. The replica amplifier's pfet pair goes from 16/0.5 to 32/1 um and its mirrors from 2/1 to 4/2 um (nfet) and 4/1 to 8/2 um (pfet). The ratios inside each mirror are kept, since every device of a mirror changes together, and gm and vdsat stay as they were. The up switches were left alone, because a switch with more area loads its drive and injects more charge, and so was xgwn1, a gate driven by the detector's dnb. The detector's devices belong to its own block and were not changed.

The area change was committed as 9b28e71, and each row of the pump bench was run with `signoff sim signoff/gincolt.toml pump --corner C --samples 0`. The ss run was made on a scratch copy with the same devices. The figures before are those of attempt 2's table, at commit 2ec0cd7.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c | Before (tt, ss, ff) |
|---|---|---|---|---|
| Up and down current at 0.85 V, code 10 | 388.8, 389.1 uA | 316.7, 317.1 uA | 487.1, 487.8 uA | 388.8, 389.5; 316.7, 317.5; 487.1, 487.9 uA (c5bd9b4) |
| Worst mismatch, 0.40 to 1.30 V, every trim | 0.15% | 0.28% | 0.23% | 0.26, 0.35, 0.32% |
| Loop DC gain, lowest | 33.8 dB | 25.4 dB | 34.7 dB | 33.8, 25.1, 34.7 dB |
| Loop phase margin, worst | 64.3 deg | 67.1 deg | 63.5 deg | 65.3, 68.1, 64.6 deg |
| Down current at 1.5 V against 0.85 V, lowest trim | 97.2% | 95.5% | 98.1% | 97.2, 95.3, 98.1% |
| Recovery from vctrl at 1.5 V | 180 ns | 250 ns | 130 ns | 180, 250, 130 ns |
| Recovery after en rises | 0 ns | 0 ns | 0 ns | 0, 0, 0 ns |
| Recovery after a trim step between 00 and 11 | 40 ns | 50 ns | 30 ns | 40, 50, 30 ns |
| Supply at 0.85 V, detector idle, worst trim | 0.862 mA | 0.720 mA | 1.046 mA | 0.818, 0.685, 0.990 mA |
| Static phase error at 0.85 V, no mismatch | -4.5 ps | -0.3 ps | -10.4 ps | -4.6, -0.4, -10.6 ps |
| Width of the up and down pulses in lock | 204.1 ps | 244.6 ps | 162.0 ps | 204.2, 245.0, 162.2 ps |
| Reference spur, worst of 0.45, 0.85 and 1.25 V | -86.7 dBc | -85.8 dBc | -88.0 dBc | -86.0, -85.2, -87.1 dBc |

The sampled row at 0.45 V alone was run for this step (`signoff sim signoff/gincolt.toml pump --corner ss_1v71_85c --at vctrl=0.45`, and the same with `--seed 7`, commit 9b28e71). The step keeps the number and order of the devices, so every draw is the same draw as before, with the replica's and the pfet half's offsets scaled down by their larger area.

| Draw | Mean (ps) | Sigma (ps) | Mean + 3 sigma (ps) | Commit 2ec0cd7 (ps) |
|---|---|---|---|---|
| default | 15.1 | 5.92 | 32.9 | 33.1 |
| `--seed 7` | 15.4 | 6.68 | 35.4 | 37.3 |

The gains, 0.2 and 1.9 ps, are what the shifts per volt predict for these draws. Undoing the area change in that linear model, from the offsets drawn in each sample, gives 33.0 and 37.1 ps, against 33.1 and 37.3 ps measured at 2ec0cd7. A larger cut would need the detector's input and output stages and the up switches, which together hold more than half of what is left.

### Split up switch

Attempt 2's circuit was rebuilt on the fifth-size replica. Its fixed and regulated parts keep their fractions of the copy, and every new device follows the pump's other devices in the netlist, so the earlier devices keep their mismatch draws. The second stage differs from attempt 2's description. A 0.5/1 um nfet resting at 2 uA would hold ra near its own gate voltage of about 0.6 V. With the pair's sources about 0.75 V below nu, the pair would then leave saturation for nu above about 1.25 V, which is where the regulation is needed, so a pfet at the mirror's current density, with an nfet sink, takes its place.

```
        vdd                                    vdd
         |                                      |
pbias --[xrpcs, 8 x 8/1]               pbias --[xpcs, 40 x 8/1]   (pump)
         |                                      |
         ru ----------+                         nu ---> xsuo, xsud
         |            |
 vss --o[xrsu 2.72]  [xrc 0.96]o-- rg
         |            |
         +--- rmid ---+

 ru --[xrga]  1/1 nfet pair, 3.2 uA tail,  --- ra --o[xrgp 5/0.5 pfet]--- rg ---[xrgn 0.8/1, 2 uA sink]--- vss
 nu --[xrgb]  4/0.5 pfet mirror (xrgd, xrgm)    7 x 7 um MIM capacitor, ra to rg
```

| Part | Size | Reason |
|---|---|---|
| Fixed part of the up switch (xrsu) | 2.72/0.15 um, gate at vss | 0.85 of the 3.2 um copy, so that the regulated part always has current to add, with 3 sigma of mismatch between the two |
| Regulated part (xrc) | 0.96/0.15 um | at most 0.3 of the copy, so that a disturbance of nu can move ru only so far |
| First stage | 1/1 um nfet pair at 1.6 uA each (tail 1.28/1 um from ib_amp), 4/0.5 um pfet mirror | tail and drains saturated with nu between 1.1 and 1.6 V |
| Second stage | 5/0.5 um pfet, 0.8/1 um nfet sink at 2 uA from ib_amp | the pfet at the mirror's current density, so that ra rests at the mirror diode and the first stage's systematic offset stays near 1 mV |
| Miller capacitor | 7 x 7 um MIM, about 0.1 pF | regulation far faster than rmid's pole, with the replica loop's margin unchanged |

ru drives the mirror's diode side, so a rise of ru raises ra, lowers rg and opens xrc, which brings ru back down. At the operating points of the loop deck at ss_1v71_85c and trim 10 (detector idle, scratch run), ru sits within 0.3 mV of nu from vctrl 0.40 to 1.30 V, with nu between 1.12 and 1.42 V, ra near 0.83 V and rg between 0.18 and 0.38 V. With vctrl forced to 1.5 V, rg rises to 1.68 V and turns xrc off, and ru stays 68 mV below nu. The regulator takes 5.2 uA from ib_amp.

The merge was committed as bd9c32a, and the pump bench ran on it with `signoff sim signoff/gincolt.toml pump --corner C --samples 0` at tt and ff. The ss figures come from the nominal run within the sampled run below. The figures before are those of commit 9b28e71 above.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c | Before (tt, ss, ff) |
|---|---|---|---|---|
| Up and down current at 0.85 V, code 10 | 388.8, 389.1 uA | 316.7, 317.1 uA | 487.1, 487.8 uA | unchanged |
| Worst mismatch, 0.40 to 1.30 V, every trim | 0.12% | 0.17% | 0.22% | 0.15, 0.28, 0.23% |
| Loop DC gain, lowest | 34.1 dB | 33.4 dB | 35.1 dB | 33.8, 25.4, 34.7 dB |
| Loop DC gain at 1.30 V, trim 11 | 55.8 dB | 52.3 dB | 55.8 dB | 34.0, 25.4, 39.1 dB |
| Loop phase margin, worst | 64.3 deg | 67.1 deg | 63.6 deg | 64.3, 67.1, 63.5 deg |
| Down current at 1.5 V against 0.85 V, lowest trim | 96.7% | 94.5% | 97.7% | 97.2, 95.5, 98.1% |
| Recovery from vctrl at 1.5 V | 170 ns | 230 ns | 120 ns | 180, 250, 130 ns |
| Recovery after en rises | 0 ns | 0 ns | 0 ns | 0, 0, 0 ns |
| Recovery after a trim step between 00 and 11 | 40 ns | 50 ns | 30 ns | 40, 50, 30 ns |
| Supply at 0.85 V, detector idle, worst trim | 0.866 mA | 0.724 mA | 1.051 mA | 0.862, 0.720, 1.046 mA |
| Static phase error at 0.85 V, no mismatch | -4.4 ps | -0.2 ps | -10.3 ps | -4.5, -0.3, -10.4 ps |
| Width of the up and down pulses in lock | 204.1 ps | 244.6 ps | 161.9 ps | 204.1, 244.6, 162.0 ps |
| Reference spur, worst of 0.45, 0.85 and 1.25 V | -86.7 dBc | -85.9 dBc | -88.0 dBc | -86.7, -85.8, -88.0 dBc |
| Window edge, ref or fb leading | 1.067 to 1.083 ns | 1.290 to 1.313 ns | 0.892 to 0.914 ns | unchanged |

The gain now holds 30 dB at every point of every corner, the lowest lying at trim 11 and 0.40 V, as in attempt 2. The down current at 1.5 V is lower by 0.4 to 1.0 points for the reason given there.

The sampled row ran at ss_1v71_85c on bd9c32a, with `signoff sim signoff/gincolt.toml pump --corner ss_1v71_85c` and the same with `--seed 7` (16 samples at each vctrl).

| Draw | vctrl (V) | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | 9b28e71 at 0.45 V (ps) |
|---|---|---|---|---|---|---|
| default | 0.45 | 15.2 | 5.87 | -2.4 | 32.8 | 32.9 |
| default | 0.85 | -2.4 | 5.30 | -18.3 | 13.5 | |
| default | 1.25 | -9.3 | 5.55 | -25.9 | 7.4 | |
| `--seed 7` | 0.45 | 15.4 | 6.62 | -4.4 | 35.3 | 35.4 |
| `--seed 7` | 0.85 | -2.2 | 6.63 | -22.1 | 17.7 | |
| `--seed 7` | 1.25 | -9.1 | 7.09 | -30.4 | 12.1 | |

Both draws hold 40 ps at every point, the worst being 32.8 and 35.3 ps at 0.45 V.

The replica node capacitor was then drawn as four 27.5 um cells (commit f49968c), since the kit's MIM cell is at most 30 um on a side. The same instance keeps its draw. Both sampled runs at ss_1v71_85c were repeated on that commit and gave the same row to within 0.1 ps (32.9 and 35.3 ps at 0.45 V, every other point unchanged), with a loop phase margin of 67.3 deg and 240 ns from the overdrive, every other figure of the ss column unchanged. The full run at tt_1v80_27c and ff_1v89_m40c on f49968c (`signoff sim signoff/gincolt.toml pump --corner C`, default draw) repeats the tt and ff columns above, except a margin of 64.4 and 63.6 deg and 180 and 120 ns from the overdrive, and gives the sampled row below. The earlier figures are those of the section on the static phase error.

| Corner | vctrl (V) | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) | Before, worst side (ps) |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 | 9.6 | 3.91 | -2.1 | 21.4 | 21.9 |
| tt_1v80_27c | 0.85 | -6.0 | 3.64 | -16.9 | 4.9 | -17.4 |
| tt_1v80_27c | 1.25 | -11.8 | 4.04 | -23.9 | 0.3 | -24.0 |
| ff_1v89_m40c | 0.45 | 4.3 | 2.67 | -3.7 | 12.3 | 11.9 |
| ff_1v89_m40c | 0.85 | -11.7 | 2.59 | -19.4 | -3.9 | -20.1 |
| ff_1v89_m40c | 1.25 | -17.7 | 2.95 | -26.5 | -8.8 | -26.8 | On equal draws the regulator moves the figure at 0.45 V by 0.1 ps, against 0.2 ps in attempt 2. pump_replica_gain and static_phase_error therefore both hold, and attempt 3 is in the netlist. The margin against the draw is still thin, 18% and 12% at the two draws. Most of what is left lies in the detector's input and output stages, in the up switches and at the low end of the window in the mean of 15 ps, which comes from the switches' charge.
