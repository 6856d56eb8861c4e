# DTC cycle budget

## Design

The plate clear is now released by ref directly. The latch (keep, clr0) still remembers out and is still reset by refb, but the clear is clr0 AND ref in a final NAND (clrb) and a 48/16 um inverter, so that ref's fall reaches the clear net in two stages instead of four. Reset dominance is kept twice over: ref low forces clrb high whatever the latch holds, and refb still clears clr0.

Every switch gate hangs on a buffer. The binary groups' gates are bit0 to bit6, two inverters from code0 to code6, the second sized for its group and track (1/2 um up to bit3, 2/4 um for bit4 and bit5, 3/6 um for bit6). The segments' gates are seg1 to seg7: each decoder gate (nfets 1 um, pfets 2 um) drives a 4/8 um inverter, and seg4 is code9 through two inverters. The decode keeps its polarity. The nets carry these names in the layout, so the extracted netlist has xdtc.bit0 and so on.

The clear rail keeps its m1 strip between the switch rows and gets a 0.5 um m3 strap over it, tied down at both ends and in every m2-free gap between switch cells (the longest m1 stretch between ties is 74 um). The channel's clear track feeds the strap at its left end and at the tie nearest its middle. By hand the far plates lag the driver by about 15 ps at 85 C (the figure and its parts are in the layout script beside the strap).

| Net | Driver (n/p, um) | Extracted wiring |
|---|---|---|
| clear | 48/16 from clrb | 585 fF to every other net |
| clrb | NAND, 8 um pfet on ref | 32 fF |
| seg1 to seg7 | 4/8 | 90 to 110 fF |
| bit0 to bit6 | 1/2 to 3/6 | up to 60 fF |

The gate width on ref grows from 1.26 um to 13 um (refb inverter 1/1, NAND 8 um pfet and 3 um nfet), and the ref net's extracted capacitance from 18 fF to about 33 fF. The ref_buffer's rows were not re-run with this load.

## Verification

The figures are from a scratch deck on the extracted netlist (build/layout/dtc.spice, made by `make layout extract` at commit 36e66ef) with the dtc bench's input stages, ref at 52% duty, in at 6.09 ns after the ref edge, code bits driven through 1 kOhm and 10 fF and moving from 1.8 ns (at the ports by 2.0 ns), and the sequence 0, 1023, 0, 127, 128, 383, 384, 1023, 0. Times are from ref's rising edge at the DTC's port. `signoff run signoff/dtc.toml --only drc,lvs,pex` passes at 36e66ef, and the segment-open fault, applied to a scratch copy, fails LVS.

| Corner | Latest line within 35 mV | Clear release (10% vdd) | Clear set (90% vdd), in lock | Delay at code 0 | Delay at code 1023 | Sequence power |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 3.42 ns (seg1, 1023 to 0) | 5.475 ns | 1.57 ns | 2494 ps | 3564 ps | 1.63 mW |
| ss_1v71_85c | 3.75 ns (seg1, 1023 to 0) | 5.545 ns | 1.92 to 2.19 ns | 3334 ps | 5090 ps | 1.61 mW |
| ff_1v89_m40c | 3.16 ns (seg1, 1023 to 0) | 5.412 ns | 1.29 ns | 1824 ps | 2442 ps | 1.68 mW |

The same deck on the netlist before the change (main at 6c96cde, extracted) gave at ss a release at 6.81 ns, a set at 1.90 ns and seg1 still moving at 5.2 ns. The sequence power toggles every line each cycle and is not the bench's power_mw row, which is a staircase figure.

The staircase bench at ss on the same netlist (`signoff sim signoff/dtc.toml dtc --corner ss_1v71_85c`, 36e66ef, extracted) gave:

| Figure | 36e66ef | main before the change |
|---|---|---|
| span_ps | 1762.8 | 1777.8 |
| step_max_ps | 2.43 | 2.58 to 2.79 |
| inl_ps | 0.97 | 1.14 |
| delay_code0_ps | 3327.9 | |
| power_mw | 1.5635 | 1.41 |

## Open failures

- dtc_power at ss is 1.56 mW against 1.5 mW. The extra 0.15 mW comes from the larger clear driver and its predriver (48/16 um switching about 0.9 pF every cycle, and the 8 um NAND pfet), and from the wider latch. The clear's wiring (585 fF, of which the m3 strap is about 200 fF) is the place to save it, for example a strap over fewer m2 lines or feeds from the channel in place of the strap.

- seg1 settles at 3.75 ns at ss against 3.5 ns when the codes fall to 0. The cause is the decoder's three series pfets (2 um) lifting seg1b and its 47 fF track into the 4/8 um inverter. Wider decoder pfets or a NAND of buffered, inverted codes were not tried.
- The release at ss meets 5.55 ns by 5 ps only. It went from 5.600 ns (32 um final nfet, 0.8 um strap) to 5.539 ns (48 um, 0.5 um strap) and 5.545 ns after the set path was strengthened. A larger pfet on ref would buy more at the cost of ref's load.
- The set at ss comes 1.9 to 2.2 ns after the ref edge, about where the codes arrive, so the clear does not yet straddle the code change there. Its slow part is the final pfet (16 um) lifting the clear's 0.9 pF in about 0.6 ns.
