# Logic bench: the gain word's reference on a bowed DTC

## Design

A cold start passes when G lies within 1% of 64·Tvco/LSB. The LSB is the slope of a straight line fitted to the DTC's delays over the codes that the channel uses, codes 0 to about Tvco/LSB, which is solved together with its own range in benches/logic.py (ideal_gain).

## Failure

The first reference fitted its line over all 1024 codes. The measured curves bend down (doc/notes/dtc-bow.md), so the slope over the 480 to 1000 codes that a channel uses differs from the slope over the whole curve. At N = 18.99 the whole-curve reference was 30633, 18869 and 52698 at typical, ss and ff, while the words of lowest spur in the model bench are 30425, 18682 and 52581. With the logic of commit 12950f6 the logic bench failed eight cases on the measured sets, seven of them on this reference alone (G 1.1% to 1.6% below it at ss, 0.9% to 1.4% at typical and ff). The eighth, N = 18.993 at ss, also settled 31.1 us after the mode write.

## Fix

The line is fitted over the codes in use. It gives 30424, 18688 and 52569 at N = 18.99, within 0.05% of the words of lowest spur at every corner, and the same answers as before on a straight curve. No case, tolerance or channel was changed. The DTC gain of the case that starts G 10% low is set from the same reference, so that its start stays 10% low.
