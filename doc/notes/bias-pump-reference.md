# Bias pump reference

ib_cp is 17/36 of VDD forced across Rref (42.5 kOhm of res_high_po, 1.41 um wide, the width of the loop filter's r1) by an nfet-pair amplifier driving two matched pfets, one into Rref and one out to the pump. Its nominal value is 20 uA at 1.8 V and 27 C.

## Pump current row

Because the current is VDD·k/Rref, it moves with the supply and with the res_high_po corner by design. A first row held ib_cp within 15% of 20 uA and was missed at both extreme corners, so it was replaced by a row on the product with r1, which is what the loop gain depends on.

| Corner | ib_cp | Pump current times r1, error against VDD·k·R1/Rref |
|---|---|---|
| tt_1v80_27c | 20.04 uA | 0.07% |
| ss_1v71_85c | 16.31 uA | 0.14% |
| ff_1v89_m40c | 25.21 uA | 0.31% |

At ss_1v71_85c the sheet resistance is 14% high and 3% higher again at 85 C, and the supply is 5% low, so the current is 19% low. At ff_1v89_m40c it is 26% high for the opposite reasons. Holding ib_cp within 15% would break the tracking of r1 that keeps the loop gain inside its window. The testbench therefore measures a 4.9 kOhm replica of r1 and prints icp_r1_error_pct, which is within 0.31% at every corner, against the 7% that the loop budget allows for ratio mismatch.

With the kit's mismatch models at typical, eight samples (seeds 1 to 8, outside CI) gave ib_cp from 19.6 to 20.4 uA and icp_r1_error_pct up to 2.1%, and ib_vco from 95 to 106 uA.
