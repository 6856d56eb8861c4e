# Pump: slow enable

## Failure

The first pump turned its mirrors on and off with en. When en rose, the pfet mirror's gate node (about 3.4 pF of gate on 53 units of 8/1 um) was pulled down by the 80 uA trim sum alone, so the up current took 40 to 50 ns to appear and the down current, mirrored from it, came later still. In the closed loop at typical, started with the pump off and a 50 ps phase error, the mismatched currents of those cycles put about 27 mV on vctrl (0.5676 to 0.5944 V within 40 ns) while the detector's pulses were normal, and the offset left its settled value by over 100 ps.

## Fix

The mirrors stay biased whatever en is, and en gates the four steering drives. Each drive passes one gate (upb_g = nand(up, en), up_g = nor(upb, enb), dn_g = nor(dnb, enb), dnb_g = nand(dn, en)), so while en is low both currents flow into the dummy branch, and the pump starts within one gate delay. The series pfets of the two nor gates were sized against the pump bench's static phase error at typical (samples off). With the first detector 4 um gave -21.0 ps, 6 um -5.8 ps and 8 um +2.9 ps. With the detector of doubled devices 7 um gave -10.9 ps, 9 um -5.2 ps and 10 um -2.4 ps, and 11 um was used. The detector's window sampler and the new replica amplifier moved the error to -6.5 ps at typical with 11 um, and 13 um gives -1.3 ps.
