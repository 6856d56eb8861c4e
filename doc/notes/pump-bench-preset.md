# Pump bench: control voltage preset

## Failure

The static error runs set vctrl and the top of C1 with .ic. Neither node has a DC path except through off switches, and at ss_1v71_85c the initial solution of some mismatch samples failed dynamic and true gmin stepping and was reached by source stepping. In 6 of the 48 runs at that corner the filter then started at about a third of the requested voltage (0.14 V for 0.45 V, 0.27 V for 0.85 V), with no error from ngspice. Those runs measured the static phase error far outside the window and gave the worst samples of the first slow-corner run (+31.6 ps at 0.85 V in sample 1), so the row read 53.4 ps at 0.45 V.

## Fix

vctrl is now preset from a source through a kit transmission gate (nfet 4 um, pfet 8 um) that opens 0.6 ns before the first reference edge. This gives the node a DC path, so the initial solution holds the preset whichever way ngspice reaches it, and the top of C1 follows through R1. The bench also reads vctrl at the first edge of every static run and stops with an error if it lies more than 10 mV from the requested value. Sample 1 at ss_1v71_85c and 0.85 V now reads +0.2 ps.
