# Bias presets

vlo, vmid and vhi are buffered taps of a res_high_po divider across VDD, so they scale with the supply (17/36 and 23/36 of VDD for vmid and vhi, and vlo at 11/36). The pump reference is also a fraction of VDD, so a VCO gain measured between vlo and vhi and the pump trim chosen from it carry the supply ratio in both and it cancels in the loop gain.

Each preset is a two-stage follower: an nfet pair with a pfet mirror, a 80/0.15 pfet output and an nfet sink of 10 uA units. The sink gate is held at `sink_bias` through 150 kOhm and is coupled to the first-stage output by 1.8 pF. While a preset takes the load, the first stage swings and the sink follows, so the follower can sink or source milliamps and then returns to its mirrored idle current.

| Preset | Idle sink | First stage | Loaded phase margin (tt, ss, ff) |
|---|---|---|---|
| vlo | 200 uA | 30 uA | 66, 69, 61 deg |
| vmid | 100 uA | 30 uA | 76, 82, 55 deg |
| vhi | 100 uA | 30 uA | 79, 81, 78 deg |

The presets draw about 0.5 mA of the block's 0.76 mA at typical. The rest of the block (beta multiplier, outputs, pump reference, divider) stays within the 0.4 mA budget.

## Input range

pfet_01v8 needs about 1.2 V of gate drive at the current densities used here (its threshold is near 1 V at 0.5 um and longer), so a pfet pair cannot follow any of the presets at 1.71 V. An nfet pair cannot follow 0.55 V either. The vlo follower therefore compares tap_mid with a point 6/25 of the way from its output to VDD (190 kOhm and 60 kOhm of 0.35 um res_high_po), which puts vlo at 11/36 of VDD with its pair at 0.85 V.

## Ringing on vlo

The first vlo follower rang for 500 ns after the step down from vhi. Its loaded phase margin was 32 deg, for two reasons. The feedback divider was first drawn 1.41 um wide, and its substrate capacitance put a pole near the crossover. The hold switch is also only about 70 Ohm at 0.55 V, so the 143.5 pF load stays capacitive well past the crossover, while at vmid and vhi the 220 to 280 Ohm of the switch turns it resistive below 5 MHz. The divider is now 0.35 um wide and 100 Ohm is placed in series with the vlo output, outside the loop. The margin is 66 deg and the step settles in 187 ns at typical.

## Weak direction

With class-A sinks of 50 uA, vhi overshot its target and then took 260 ns to be pulled back by the sink, and vmid took 300 ns for its 0.3 V step down. Larger class-A sinks would have needed about 1 mA a preset. The coupled sink gates described above replaced them.

## Bias line disturbance

The coupled sink gates were first biased from `nbias`. Each preset step moved the sink gate by 0.3 V, and the current that this drove through the 150 kOhm resistor moved ib_vco by 8% for about 200 ns. The sink gates now hang on `sink_bias`, a line of its own fed by a 10 uA mirror, and ib_vco and ib_cp move by less than 1.1% during the preset steps.

## Hold switch

The testbench models the hold switch as an nfet of 20/0.15 and a pfet of 40/0.15. Through it, a preset settles in at most 187 ns at typical, 263 ns at ss_1v71_85c and 135 ns at ff_1v89_m40c (row limit 300 ns). At ss_1v71_85c the switch itself sets the figure. An ideal source through the same switch needs 287 ns for the step down to vmid, against 263 ns for the follower. At the slow corner and -40 C the switch is 1.7 kOhm at vhi and 780 Ohm at vmid, and the presets then take 568 ns although their own outputs hold within 1 mV. A hold switch of the same size therefore misses 0.3 us at that crossing, and the loop filter's switch needs more width or a boosted gate there.

| Switch resistance | 0.55 V | 0.85 V | 1.15 V |
|---|---|---|---|
| tt, 27 C | 67 Ohm | 220 Ohm | 278 Ohm |
| ss, 1.71 V, 85 C | 100 Ohm | 368 Ohm | 334 Ohm |
| ff, 1.89 V, -40 C | 35 Ohm | 100 Ohm | 246 Ohm |
| ss, 1.71 V, -40 C | 77 Ohm | 776 Ohm | 1657 Ohm |

## Through the loop filter

The loop filter applies a preset to the top of C1 through two transmission gates in series, each an nfet of 10/0.15 and a pfet of 20/0.15, and vctrl follows through R1. That path has about four times the resistance of the testbench switch. With the loop filter in place of the testbench load, the presets settle to 5 mV in 380 to 560 ns at typical, and ideal sources in their place give 330 to 560 ns, so the path through the loop filter sets the time there. At ss_1v71_85c neither settles within the 600 ns hold windows of the testbench. Meeting 0.3 us needs a switch path of a few hundred Ohm, for example one gate a preset of four times the present width.

## Offsets

The presets sit 8 to 12 mV above their taps because the first-stage mirror runs at unequal drain voltages. The offset is nearly the same on all three, so the span from vlo to vhi is within 1 mV of 0.6 V at typical.
