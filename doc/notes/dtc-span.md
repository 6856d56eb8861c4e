# DTC: span at the fast corner

## Failure

With the LSB set to 1.0 ps at typical, the span at ff_1v89_m40c was 584 ps, short of the specification's 600 ps. At that corner the unit MIM capacitor is 25% below typical (1 um2 units feel the edge bias most), res_high_po is 15% low and a further 3.6% low from its temperature coefficient at -40 C, and the pfet in series with it is faster.

## Fix

The resistor was lengthened from 7.05 um to 8.5 um, which sets the LSB to 1.11 ps at typical, 0.64 ps at the fast corner (span 650 ps) and 1.80 ps at the slow corner, where the largest step stays below 2.5 ps. The loop's gain word is preset from the measured gain, so the larger LSB costs nothing but 10% of resolution.
