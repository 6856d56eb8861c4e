# gincolt_ctrl co-simulation: inputs held during the last register reads

## Design

model/cosim_bench.py steps the plant once a reference cycle at the falling edge of clk_ref, reads gincolt_ctrl's outputs there and writes the plant's answers, which the logic samples at the next rising edge. Register words are read by setting reg_addr at one falling edge and reading reg_rdata at the next, because a cocotb write takes effect only after the current time step.

## Failure

The first harness read every register once after the last cycle of a case without stepping the plant. The count input kept the plant's last running value, a count window closed during those cycles and read it as a count far from 1152, and the sequencer reported loss of lock and restarted band search. The final status of a run that had been locked for 10 us then read band search with one restart (N = 18.6 on the slow set).

## Fix

The plant keeps running through the final register reads, which are part of the main loop. cycles in a case counts from the edge that takes the mode write, so the set-up writes before it do not shorten the run.
