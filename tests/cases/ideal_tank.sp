* ideal lc oscillator for the phase-noise known answer
* 5 nH and 1.5 pF across the tank give 1.838 GHz, and 600 Ohm across it a Q of 10.4.
* The limiter is a noiseless tanh transconductor of 1 mA, so Rp is the only noise source
* and Leeson's formula holds with F = 1. Its 100 mV scale spreads each zero crossing over
* several time steps, since a sharper one gives every kick a false lag.
* The tank starts from a 100 ps pulse of 1 mA rather than from .ic, which would drive the
* inductors' currents far from their operating point.

.subckt ideal_tank tank_p tank_n
vlevel mid 0 1.0
lp tank_p mid 2.5n
ln tank_n mid 2.5n
ct tank_p tank_n 1.5p
rp tank_p tank_n 600
blimit tank_n tank_p i = 1m*tanh(v(tank_p, tank_n)/100m)
istart tank_n tank_p pulse(0 1m 10p 10p 10p 100p 1)
.ends ideal_tank
