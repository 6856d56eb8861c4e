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

## Attempt 2 (met, not merged)

This attempt meets the gain at every corner but is not in the pump's netlist, for the reason given under the sampled static phase error below. The replica's up switch is split into a fixed part and a regulated part, and an amplifier holds ru at the pump's own nu. Near vctrl 1.30 V at ss_1v71_85c the up source has about 0.27 V across it against a vdsat of 0.2 V, so it sits at its knee with an output conductance four times that at 0.85 V. With a plain copy of the switch, the replica node then sees about 150 kOhm, against 5 MOhm from the down side, where the down switch acts as a cascode. Once ru follows nu, which depends on vctrl and not on rmid, the up side no longer loads rmid, and the replica's up source still sees the pump source's voltage, to within about 1 mV.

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
