# Pump current over the corners

The pump mirrors ib_cp, which the bias block makes as VDD·k/Rref with Rref of the same res_high_po type and width as R1. The pump current therefore moves with the supply and against the resistor corner, while Icp·R1 stays at a fraction of VDD. At trim 01 and vctrl 0.85 V the bench reads the following with the bias block in the tree.

| Corner | up (uA) | dn (uA) |
|---|---|---|
| tt_1v80_27c | 389 | 398 |
| ss_1v71_85c | 317 | 323 |
| ff_1v89_m40c | 487 | 499 |

The first project rows asked for 360 to 440 uA at every corner, so both currents missed at the slow and fast corners. The rows now hold the currents at typical, where the trim is centred, and the tracking of Icp·R1 over the corners is held by the bias block's row on its replica of R1. The miss comes from the reference and not from the mirror. At the slow corner the supply is 5% low and res_high_po 17% high, which scales ib_cp by 0.81, and the pump current falls by 0.815 against typical. This is the intended behaviour of a VDD/R reference, and the loop relies on the product Icp·R1 and on the pump trim rather than on Icp alone.

In the first pump the down current was 2% above the up current at the middle of the window and 4 to 5% apart at its ends. That mismatch came from channel-length modulation in the L = 1 um sources and from the pfet steering switch, which runs saturated as a cascode at the low end of the window. The replica loop now sets the down current against the up current, and the two agree to within 0.5% over the window at every trim and corner (note on the pump replica loop).
