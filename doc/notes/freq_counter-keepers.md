# Keepers of the frequency counter

A TSPC flop stores its state on floating nodes for part of each clock cycle. In the prescaler and the swallow counters the clock never stops, but a bit of the frequency counter keeps its state from one gate to the next, with its clock left high or low by the bit below. The first cut had no keepers. With pin stopped after a count of 44, the count was lost within 5 us at ss_1v71_85c and within 20 us at tt_1v80_27c.

Every node that a flop leaves floating must be held. The weak inverter from the count output holds q while the clock is low. While the clock is high, b needs a pull-up when q is low and a pull-down when q is high, and a needs a pull-down. Each attempt below was run on the same count of 44 with a schematic transient, and checked for counting first.

| Attempt | Keepers | Result |
|---|---|---|
| 1 | q: 0.42/1 um inverter from the count output. b: 0.42/1 um pmos from vdd and nmos to w, gates on q | counts right, count lost after about 4 us at ss. In bit 2 (clock high, q low) a rose through the off clocked pmos of the first stage to 0.86 V and pulled b down |
| 2 | as 1, and a: 0.42/1 um nmos to w, gate on b | bit 1 never toggled at ss. a fell through the keeper before b had evaluated, partly because the keeper's gate slowed b |
| 3 | as 1, and a: 0.42/4 um nmos to w, gate on the count output | the large gate coupled the rise of the count output into a, which pulled b down and lost bit 1 at ss |
| 4 | as 1, and a: 0.42/0.15 um switch with its gate on b, through a 0.42/4 um limiter to w | b sagged to 0.9 V through its 0.42/1 um pull-down while q fell, q stopped near mid-rail, and bit 2 miscounted at tt |
| 5 | q and the b pull-up as 1. Pull-downs of a (gate on the count output) and b (gate on q), both 0.42/0.15 um, into one 0.42/8 um limiter to w | counts right at every corner, count and every node held for 100 us at ss and ff |

The limiter keeps the keeper current to a few microamps, so an evaluation always wins while the nodes are still held against leakage. Through w the path exists only while the clock is high, so the keepers draw no static current. The pull-downs of a and b are never both on in a settled state, which lets them share the limiter.

The limiter was later shortened to 0.42/4 um and the evaluation path widened, so that a carry settles in time (doc/notes/freq_counter-carry.md).
