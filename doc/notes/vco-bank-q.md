# Bank switch Q

The first bank unit had a 40/0.15 um switch between two 0.27 pF plates. An AC run of one unit with its switch on gave a Q of 32 at 2.02 GHz, short of the 40 that the band plan asks for at the top band. The switch was doubled to 80/0.15 um, which gives a Q of 60, and the plates were enlarged to 0.30 pF to make up for the larger off capacitance of the wider switch.
