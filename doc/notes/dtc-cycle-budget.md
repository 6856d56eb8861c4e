# DTC cycle budget

## Design

The plate clear is released by ref directly. The latch (keep, clr0) remembers out and is reset by refb, and the clear is clr0 AND ref: a NAND (clrb, 6 um pfet on ref) drives the clear's 48 um pull-down, and an nfet pair on ref (6 um) and clr0 (8 um) lifts the clear. Ref's fall cuts the pair off at once and reaches the pull-down through one stage, so the release takes two stages and the pair never fights the pull-down. Reset dominance is kept twice over: ref low opens the pair and forces clrb high, and refb clears clr0.

The nfet pair lifts the clear only to about vdd less a threshold (0.8 V at ss, 0.9 V at tt, 1.05 V at ff). Every plate is still within 1 mV of vss before the release in lock, and the clear's 1.2 pF then takes 30 to 40% less charge from vdd than with the earlier 16 um pfet, which is what brings the supply power back under its limit.

Every switch gate hangs on a buffer: bit0 to bit6 (two inverters, 1/2 um and then 3/6 um) and seg1 to seg7 (a decoder gate and a 4/8 um inverter, seg4 from code9 through two inverters). The three series pfets of seg1's decoder are 4 um, because at 2 um seg1 settled 3.75 ns after ref at ss when the codes fall to 0.

The clear rail is the m1 strip between the switch rows, fed from its channel track at both ends and at the m2-free gaps nearest its quarter points (x = 11.8, 167.5, 314.7, 461.9 and 604.0 um). The m3 strap over it is gone, and it saved 53 fF. The channel track is 1.6 um wide, and by hand the far plates lag the driver by about 12 ps (the figure and its parts are in the layout script).

| Net | Driver (um) | Extracted wiring |
|---|---|---|
| clear | 48 nfet down, 6 and 8 nfet pair up | 534 fF |
| clrb | NAND, 6 um pfet on ref | 32 fF |
| seg1 to seg7 | 4/8 | 90 to 110 fF |
| bit0 to bit6 | 3/6 | up to 60 fF |

The DTC's ref input is 17 um of gate (refb inverter 1/1, NAND 6 um pfet and 3 um nfet, pull-up nfet 6 um) and 32 fF of extracted track. The ref_buffer's two stages are twice their earlier width for it (4.5/2.25 um and 20/10 um), and benches/ref_buffer.sp loads ref with the DTC's input beside the pfd, the sign flop and the logic.

## Verification

The cycle figures come from a scratch deck on the extracted netlist (build/layout/dtc.spice, `make layout extract` at commit b1e6c06) with the dtc bench's input stages, ref at 52% duty, in at 6.09 ns after the ref edge, code bits through 1 kOhm and 10 fF moving from 1.8 ns (at the ports by 2.0 ns), and the sequence 0, 1023, 0, 127, 128, 383, 384, 1023, 0. Times are from ref's rising edge at the DTC's port. `signoff run signoff/dtc.toml --only drc,lvs,pex` passes at b1e6c06, and the segment-open fault still applies (its LVS failure was not re-run).

| Corner | Latest line within 35 mV | Clear release (10% vdd) | Clear level at 2.5 / 3.5 ns, in lock | Plates before release | Sequence power |
|---|---|---|---|---|---|
| tt_1v80_27c | 3.02 ns (seg7, 0 to 1023) | 5.434 ns | 0.83 / 0.89 V | 0.0 mV | 1.466 mW |
| ss_1v71_85c | 3.32 ns (seg7, 0 to 1023) | 5.487 ns | 0.69 / 0.77 V | 0.2 to 0.4 mV | 1.441 mW |
| ff_1v89_m40c | 2.81 ns (seg7, 0 to 1023) | 5.391 ns | 0.96 / 1.01 V | 0.1 mV | 1.520 mW |

The clear is set from out. In lock out rises near the ref edge, the clear passes half its final level by about 1.7 ns at ss, and it is within 0.1 V of its final level by 3.5 ns, after the last code line has settled. It stays on until ref falls. After a code of 1023 at ss, which the loop never issues there, out comes 1.2 ns after the ref edge and the plates are still 4 mV high 0.2 ns before the release. The sequence power toggles every line each cycle. On codes 500 to 507, which are closer to the staircase, the same deck gave 1.367 mW at ss and 1.390 mW at ff with the nfet pair, against 1.501 and 1.520 mW with the 8 um pfet (commit 76d426e) and a split of the supply at ss of 0.35 mW in the clear's driver, 0.04 mW in the NAND, 0.04 mW in the latch and 0.05 mW in the code buffers.

The staircase bench (`signoff sim signoff/dtc.toml dtc --corner C`) on b1e6c06 has not given its figures yet (span, step, INL and power_mw at ss and ff). At 36e66ef it gave at ss span 1762.8 ps, step 2.43 ps, INL 0.97 ps and power_mw 1.5635.

## Failures met and their fixes

- ref_buffer_rise missed once the DTC's input joined the ref_buffer bench's load: 131.8 ps at ss, 112.0 ps at tt and 95.2 ps at ff against 100 ps (`signoff sim signoff/gincolt.toml ref_buffer --corner C`, schematic ref_buffer, commit af03e37). Without the DTC the rise is 70.3 ps at ss, and with its gates alone 94.0 ps. Fix: the ref_buffer's output stage doubled to 20/10 um and its input stage to 4.5/2.25 um, which keeps the delay in hand. The same command then gave rise 84.3, 71.5 and 61.2 ps, delay 195.0, 170.2 and 142.7 ps and duty 50.19, 50.24 and 50.23% at ss, tt and ff (commit a3fe0f4).
- The clear rail's hand RC was 19 to 20.5 ps against 20 ps with a 0.8 um channel track. Fix: the track drawn 1.6 um wide, about 12 ps.
- The bit lines missed their settling in the dtc bench. With second stages of 1/2 um on bit0 to bit3 and 2/4 um on bit4 and bit5, bit3 settled 3.66 ns after ref at ss (bit0 3.38 ns, bit1 3.56 ns), because even the smallest group's track is up to 60 fF and a 35 mV band is four time constants. Fix: every bit's second stage 3/6 um and its first 1/2 um.
- The dtc bench read a step of 3.70 ps at ss (320 to 321) and 3.55 ps at tt (529 to 530), at the top issued code, where the firing jumped from the lock timing to 0.5 ns after the release (up to 1 ns earlier at tt). A ramp started 0.5 ns after the release still carries part of the release's kick, about 2 ps. Fix: codes above the top issued code fire as in lock while that leaves 0.5 ns after the release, and 0.5 ns after it only beyond, so the staircase has no seam.
- The release at ss is 5.487 ns, inside 5.55 ns. With an 8 um NAND pfet on ref it was 5.44 ns, at 2 um more of ref's load, which was not taken.

## The dtc bench on the block of the cycle budget

`signoff sim signoff/dtc.toml dtc --corner C` at commit a3fe0f4 (extracted, merged netlist, lock timing), every row met:

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| Span | 1079.7 ps | 1776.2 ps | 623.4 ps |
| Largest step | 1.46 ps | 2.30 ps | 0.88 ps |
| INL, fundamental | 0.55, 0.23 ps | 0.53, 0.07 ps | 0.78, 0.35 ps |
| Gain | 1.059 ps | 1.757 ps | 0.610 ps |
| Power | 1.417 mW | 1.407 mW | 1.437 mW |
| Sequence difference | 0.40 ps | 0.47 ps | 0.23 ps |
| Lines settled | 2.95 ns | 3.07 ns | 2.88 ns |
| Clear released | 5.436 ns | 5.487 ns | 5.392 ns |
| Line margin | 2.48 ns | 2.41 ns | 2.51 ns |
| Margin to the earliest in | 1.48 ns | 0.59 ns | 2.19 ns |
| Run time (machine shared with two other benches) | 831 s | 732 s | 926 s |

The sequence difference at ss has 6% margin and the largest step 8%, so either can move with a later change of the block's wiring.

The output NAND's pfet was widened from 2 to 16 um at commit f20fd94, which shortens the delay from in to out; doc/notes/static-phase-dtc-edge.md gives the same bench's figures after it (in margin 0.80 ns, largest step 2.15 ps and sequence difference 0.33 ps at ss).
