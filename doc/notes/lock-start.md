# Lock bench: start of the closed loop

The lock bench starts the whole loop at N = 18.37 from the preset band (band 4) and a preset control voltage, and the loop must settle from a 50 ps phase error within the run. Three faults of the start were met on the way.

## Modulator started after the pump

The first deck released the logic's reset 5 ns after the first reference edge and enabled the pump at once. The reset synchroniser makes the third reference edge after release the first active one, so the divider ran at N = 18 for the first cycles while the VCO ran at 18.37 times the reference. The feedback edge drifted 201 ps a cycle (0.37 of a VCO period) and reached about -550 ps before the modulator's carries and codes reached the divider. The loop then settled from an 11 times larger error, and the settle error was 15.5 ps with behavioural VCO and divider.

The reset is now released from the start, and the pump is enabled 1 ns after the fifth reference edge (edge 4), when the modulator's codes already act on the divider. The phase error is set on the next edge.

## Slow pump enable

The pump's en first switched its mirrors, and the mirror gates took 40 to 50 ns to charge, with the down current later than the up current. The unequal currents moved vctrl by about 27 mV in the first cycles after enable. The pump now gates its steering with en (doc/notes/pump-enable.md).

## Phase error against the lock point

The bench first placed fb 50 ps late of ref. The loop's lock point is not at zero offset, because the pump's static phase error at the preset control voltage (about 0.56 V) and the slower fb edge move it to about -46 ps (measured at the half-supply crossings). A start 50 ps late of zero offset was therefore a step of about 100 ps from lock, and the slow settling of the 0.24 MHz filter zero left up to 5 ps of drift in the last 300 ns.

The bench now places the lock point itself. After a coarse probe, two short probes with fb about 50 ps late and early measure the charge that the pump delivers over three cycles, and the offset at zero charge is the lock point. The start is then moved so that fb is 50 ps late of the lock point.

The first version weighed the charge from the filter's voltages (C2 at vctrl and C1 at its top plate). With behavioural VCO and divider the settle error fell from 6.0 ps to 4.3 ps. With the transistor VCO those probes read the lock point 46 ps too high (7.1 ps against a settled mean of -38.5 ps in the CI run at commit 70532d1), because the varactor on vctrl takes charge of its own while the tank settles. That run therefore started about 96 ps from lock.

The probe's deck builds its own copy of gincolt_analog with a zero-volt source (vpump_sense) between the pump's output and vctrl, and the probe integrates its current, which the varactor does not share. In the 150-cycle run at commit cab35a7 (doc/runs.rst) the probes placed the lock point at -40.9 ps, the first compared edge was 50.0 ps late of it, and the last 30 offsets averaged -36.9 ps. The cause of the 4 ps that remain is not established. The settled control voltage (0.562 V) lies within 3 mV of the preset, so the static error's change with vctrl is too small to explain it, while the probes sample the pump in its first three cycles after enable. A check probe after the move is no longer run, because the move is exact for a deck that differs only in the reference's start, and the bench's note gives the start that the run itself measured.

## Run length

The lock deck ran 1.5 us while it held about 450 MOSFETs. freq_counter, amp_detect and the pfd's window sampler add about 210, which would take a 1.5 us run past 30 minutes. The bench therefore runs a number of reference cycles after the start (lock_cycles, 120 in CI), and the 150-cycle run is the make target lock-long, recorded in doc/runs.rst. In that run the whole bench took 14.7 minutes of one core with the blocks of that commit, of which the 150 cycles took 10.5. At 120 cycles it reads 1.57 ps on the same offsets.

With the amplitude detector, the window output, the eight-bit flop trim and the frequency counter in the deck, and the VCO at tail code 1 (commit bb5bc91), the 120-cycle bench took 25.8 minutes (25.2 minutes of processor time) with other runs sharing the machine, of which the three probes took 5.6 minutes and the 120 cycles 19.9. It read 3.86 ps, 0 count errors and 17.7 mW. The loop now overshoots to about -38 ps from a start at 26.8 ps and returns slowly toward its settled mean of -28.8 ps, so the same offsets read 4.41 ps after 110 cycles and 7.74 ps after 100. The run length therefore stays at 120 cycles, which is at the 25-minute aim. The probes placed the lock point at -23.2 ps, 5.6 ps above the settled mean.

The main run's guard against a hung ngspice was ngspice's default of 3600 s. With the machine at a load of 8 on 8 cores a cycle took about 29 s, and two runs at tt_1v80_27c (`signoff sim signoff/gincolt.toml lock --corner tt_1v80_27c` at commit 3f66356, with and without the pump's sense source in the analog level) stopped at about reference cycle 115 of 125. The main run's guard is now 60 s a cycle, as the settle run's, and the run itself is still set by its count of cycles.

## Start alignment

Moving the reference's start moves every reference edge and leaves the oscillator and divider untouched, as long as each reference edge keeps its place among the divider cycles. The bench uses this to set the phase error: each probe runs the same deck up to the third compared edge, and the start is shifted by the measured offset less the wanted one.

## Gain word overwritten by the tests

The lock bench first read the modulator from build/cosim, where the RTL tests rebuild the same channel with their own gain word (the default for a 1.0 ps LSB, 34839, against 31455 for the DTC's 1.1076 ps). After a test run the DTC cancelled the residue with a gain 10.8% high, and the behavioural-VCO loop with the transistor divider settled to a 3-cycle sawtooth of 28 ps (the DTC's delay rose 601 ps over a residue period against 544 ps). The lock bench's logic is now built by the top Makefile into build/lock, which no test writes, with the gain word taken from LOCK_LSB_PS.

## One probe near lock

The three transistor probes (fb near the reference, then 50 ps either side) took about 7 minutes of the bench. The bench now runs a short first run to the first compared edge only, to find fb's place, and one probe with fb on the reference, whose charge over three cycles is weighed against the pump's current from a DC run (charge_lock_point in benches/lock.py). A first version weighed the first run itself, with fb 2.1 ns early of the reference, and put the lock point at -102 ps, because the pump's charge over such long pulses is not proportional to the offset (787 fC a cycle against 821 fC for 393 uA over 2.09 ns), and the loop then started 29 ps early instead of 50 ps late. With the probe on the reference the lock point came out 1.0 ps from the loop's settled offset (doc/runs.rst, commit ddd8d42).
