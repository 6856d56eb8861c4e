# Loop: jitter of the behavioural divider

## Failure

The behavioural divider counted tank edges in the logic's Icarus run, clocked through an adc_bridge on the sharpened tank (pout), and drove div_out from the count. An adc_bridge reports a crossing at the first accepted time point after it, so every div_out edge carried up to one 10 ps time step of jitter that the transistor divider does not have. In the loop bench's first settle run at typical (commit cab35a7, 250 cycles from 100 ps) the last 40 offsets scattered over 6.5 ps (-44.7 to -38.2 ps), and the settle figure read 3.36 ps, most of it this scatter.

## Fix

The counter now only arms a retimer. At the edge four vco periods before the one that ends each cycle it schedules div_gate to rise half a period before that edge, taking the period from its last two pout edges and the d_cosim delay (1.5 ns) into account. In the deck a behavioural latch on the tank is set at the next rising crossing of tank_p - tank_n while div_gate is high and cleared when div_gate falls, nine periods later. Two kit inverters sized as in the DTC bench's input stage drive div_out from the latch, so that the DTC sees the edge on which its gain word was measured.

The rising edge of div_out is then set by the analog crossing, and the adc_bridge's jitter moves only the arming, which has half a period of margin on either side. In the 250-cycle settle runs at commit 8070080 the last 30 offsets spread over 2.4 ps at typical and at ss_1v71_85c (largest distance from their mean 1.3 ps), against 6.5 ps over the last 40 with the counter's own edge. Raising the time step to 20 ps saved only 13% of the run time in a 60-cycle trial, because the truncation error already holds most steps near 10 ps, so the behavioural runs keep the loop's 10 ps step.
