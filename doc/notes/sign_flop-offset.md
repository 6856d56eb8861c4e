# Sign flop: untrimmed offset

## Design

The sense amplifier takes fbd and its inverse on its input pair and the delayed ref on its tail and precharge devices. early is 1 when fb rose first. The decision threshold is the fb-ref offset at the pins at which early changes.

## Failure

With the ref path loaded exactly like the fb path at trim 64 (63 units on), the threshold at typical was +38 ps, later +42 ps once the trim unit had been set to 1 ps. The amplifier resolves well into its clock edge, and fbd must also cross its own inverse, so a late fb was still called early. That offset would have used most of one side of the trim, which must also reach the pump's static phase error of up to 40 ps.

## Fix

The ref path carries 31 units instead of 63, which moves the clock 40 ps earlier. The threshold at trim 64 is now 1.3 ps at typical, and the trim reaches from about 61 ps below it to 61 ps above it. The off units of the ref path stay at 64, so that both paths keep the same switch parasitics.
