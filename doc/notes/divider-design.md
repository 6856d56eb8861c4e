# Feedback divider

The divider turns the tank swing into div_out, one rising edge every 18 + S input cycles, with S from 0 to 2 set by s1 s0. It is built from three leaf blocks, which spice/divider.sp joins with their wire loads. divider_input couples both tank nodes through 128 fF MIM capacitors into self-biased inverters. Only the stage on in_n drives the clock chain, so that ck rises with in_p, and the stage on in_p drives an equal dummy so that the tank sees the same load on both sides. The prescaler is a TSPC 2/3 (mc high divides by 3). The counters are a nine-state TSPC ring clocked by pout, two TSPC flops that take s once a divider period, and one complex gate that makes mc. The whole divider has 123 transistors.

| Port | Direction | Meaning |
|---|---|---|
| in_p, in_n | in | tank nodes, AC coupled, common mode VDD |
| s1, s0 | in | swallow count S = 2·s1 + s0, from the logic, 0 to 2 |
| div_out | out | divided clock, rising edge is the timing edge, drives the DTC |
| pout | out | prescaler output, for the frequency counter |

| Block | Transistors | Contents |
|---|---|---|
| divider_input | 10 | coupling, self bias, two first stages, two second stages, ck driver |
| prescaler | 26 | two TSPC flops with NAND inputs, two inverters |
| counters | 87 | five ring flops, two take flops, mc gate, div_out buffer |

## Ring states

The ring steps on every rising edge of pout. State k is the state entered at the k-th pout edge after the take. Exactly one state change raises count2, and div_out is count2 through two inverters, so every divider edge comes from the same flop and the same transition, retimed on the pout edge.

| State | count1_n | count2 | count3_n | count4 | count5_n | Event |
|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 1 | 0 | 1 | count5_n rises, s is taken |
| 1 | 0 | 0 | 1 | 0 | 1 | |
| 2 | 0 | 1 | 1 | 0 | 1 | div_out rises |
| 3 | 0 | 1 | 0 | 0 | 1 | mc high when S is 1 or 2 |
| 4 | 0 | 1 | 0 | 1 | 1 | mc high when S is 2 |
| 5 | 1 | 1 | 0 | 1 | 1 | |
| 6 | 1 | 0 | 0 | 1 | 0 | div_out falls |
| 7 | 1 | 0 | 1 | 1 | 0 | |
| 8 | 1 | 0 | 1 | 0 | 0 | |

The prescaler samples mc at the ck edge that ends a pout period, so mc high in state k stretches the pout period that follows it to three input cycles. With S = 2 the periods spent in states 4 and 5 are stretched, and with S = 1 only the one in state 4. Both lie between the take and the next take, and neither touches the pout edge that raises div_out.

## Swallow count timing

The counters take s on the rising edge of count5_n, which is the pout edge that enters state 0. That edge comes two pout periods, always four input cycles, before the pout edge that raises div_out. Measured from the take to the div_out edge this is 1.88 to 2.33 ns over 1.82 to 2.2 GHz and the three corners.

The rule for the logic is as follows. The divider period that starts at div_out rising edge j lasts 18 + S input cycles, where S is the value of s1 s0 at the take 1.9 to 2.3 ns before edge j. The logic changes s 1 to 2 ns after each reference edge. In lock div_out comes one DTC delay ahead of the next reference edge. At ss_1v71_85c that delay, with the earlier edges of a gain word not yet trained, leaves as little as 3.7 ns from the change of s to edge j, so s is stable over the take with at least 1.4 ns of set-up. The DTC is faster at the other corners, which leaves more. The next change comes a reference period later, well after edge j. s is ignored at every other time, and a value of 3 is read as 2.

## Results

The testbench drives in_p and in_n from sines of 0.5 V peak a side through 150 Ohm, with common mode VDD, and loads div_out with 15 fF for the DTC input and pout with 5 fF for the frequency counter. At 1.82, 1.90 and 2.20 GHz s is driven through 1 kOhm with 100 ps edges in two passes. The first steps s through every transition of 0, 1 and 2, holds included, with each change placed 8.0, 7.0 or 6.1 ns before the divider edge it serves. The second makes each of the six changes of s once, placed 4.7, 4.2 or 3.7 ns before its edge, down to the shortest lead that the logic leaves at ss_1v71_85c. Each frequency starts both passes elsewhere, so over the three of them every change of s meets every lead. The testbench counts input cycles between div_out edges against 18 + S. It also measures each change of s at the divider's pins against the div_out edge that follows it, and fails if one lies more than 0.1 ns from its planned lead, because the changes would then no longer test the window. The shortest lead reads 3.69 ns, since s crosses half the supply about 12 ps after the centre of its ramp. The testbench then holds S = 2 at 2.6 and 3.0 GHz. The delay runs from the rising crossing of in_p through VDD to the div_out edge it causes.

| Figure | tt_1v80_27c | ss_1v71_85c | ff_1v89_m40c |
|---|---|---|---|
| count_errors | 0 | 0 | 0 |
| f_max_ok_ghz | 3.0 | 3.0 | 3.0 |
| delay_ps at 1.90 GHz | 550 | 718 | 431 |
| delay_spread_ps | 0.29 | 0.09 | 0.40 |
| take_lead_min_ns | 1.91 | 1.94 | 1.88 |
| take_lead_max_ns | 2.29 | 2.33 | 2.27 |
| s_lead_min_ns | 3.69 | 3.69 | 3.69 |
| s_lead_max_ns | 7.99 | 7.99 | 7.99 |
| power_mw at 1.90 GHz | 0.60 | 0.54 | 0.67 |
| input_cap_ff | 8.6 | 8.4 | 8.8 |
| input_cap_mismatch_ff | 0.02 | 0.03 | 0.03 |

The figures are from the schematic at 4a37ea1. The second pass adds six edges a frequency to the sample, and the delay spread at ff_1v89_m40c reads 0.40 ps against 0.37 ps without it.

By hand at ss_1v71_85c with 0.4 V peak a side, the divider counts right up to 3.0 GHz and loses the swallows at 3.4 GHz, and mc settles 360 ps after the pout edge. The input stage alone still clocks the prescaler at 0.2 V peak a side. With the changes of a second pass moved to 3.2, 2.8 and 2.5 ns before the edge (a scratch copy of the testbench at ss_1v71_85c), every period still counts right down to a measured lead of 2.49 ns, so the shortest lead in lock has about 1.2 ns to spare. The input capacitance is well below the 20 fF that the VCO tank allows for the divider.
