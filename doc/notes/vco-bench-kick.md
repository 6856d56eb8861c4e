# Start-up kick in the trim runs

The tank is started by an .ic on tank_p and tank_n. Because the coil ties both nodes to vdd, the operating point holds a coil current of (kick)/1.27 Ohm, and the tank starts with a swing far above the kick itself (about 0.9 V for a kick of only 0.02 V). The varactor gates and the bank plates are coupled to the tank by MIM capacitors and biased through 100 kOhm, so a large first swing leaves them off their bias for over 100 ns.

The first trim runs used a kick of 0.25 V. At typical they read 1.965 V of gate to source on xvar3_n, because the gates of that slice still sat about 0.1 V above vdd at 31 ns, and the gates of the opposite slice as far below. With a kick of 0.02 V the gates sit within 15 mV of their bias at 31 ns and at 120 ns alike, and the same point reads 1.846 V. The trim runs now use 0.02 V. The tuning runs keep their 0.1 V kick and their own settle, since the tuning figures were made with it.
