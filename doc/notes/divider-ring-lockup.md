# Lock-up of the nine-state ring

The first ring was a five-flop Johnson counter of odd length, with the first flop fed by nor(count4, count5) and every other flop by its neighbour. Its nine states form the wanted cycle, but the states 00100, 10010 and 01001 form a second cycle of three, which 10011 also enters. TSPC flops have no reset, and the counters start wherever the supply ramp leaves them. A ring caught there would divide pout by 3 and never recover.

Flop five now takes count4 and not count1 in place of count4 alone. The cycle of nine is unchanged except for state 5 (01110 in place of 01111), and every one of the 32 states joins it within eleven pout periods. The check was a walk through all states of the logic equations. The nand input of flop five costs two transistors and uses signals the ring already has, so it adds no inverter.
