# Static phase error at the ends of the control window

## Failure

The first pump held its dummy node at vctrl with two five-transistor followers, an nfet and a pfet stage with their outputs joined. At 1.71 V each follower worked over only part of the window, its short-channel loads gave it little gain, and it had to carry the up and down mismatch of the dummy branch (up to 16 uA at the window ends) from a 20 uA tail. The dummy node sat about 0.1 V above vctrl at the low end of the window and about 0.1 V below it at the high end.

Each time the steering switches move a current between the dummy node and vctrl, the drain node of that source moves by the same 0.1 V, and its capacitance of a few hundred femtofarads gives up or takes about 20 fC. At the low end this adds to the up charge and takes from the down charge, so the loop settles with fb early. At the high end the signs reverse. The sensitivity is about 0.45 ps of static phase error for each millivolt between the dummy node and vctrl.

| Corner | vctrl 0.45 V (ps) | vctrl 0.85 V (ps) | vctrl 1.25 V (ps) |
|---|---|---|---|
| tt_1v80_27c | -50.4 | 3.9 | 41.0 |
| ss_1v71_85c | -59.9 | 0.2 | 42.3 |
| ff_1v89_m40c | -40.9 | 5.4 | 39.9 |

These were runs of the first pump bench, started near each vctrl, with no mismatch.

## Fix

The replica amplifier is now a two-stage amplifier with complementary inputs. An nfet pair and a pfet pair (16/0.5 um, 20 uA tails) each feed their own diode loads, and mirrors of those loads sum the four currents into one high-impedance node, out1. At the low end of the window the pfet pair alone keeps the gain, and at the high end the nfet pair alone. out1 drives a class A output stage (a 12/1 um nfet sink against a 60 uA pfet source) on the dummy node, which takes the mismatch current without moving the input. The sink is six of the first stage's nfet diodes wide and carries six times their current, so out1 rests at their level and the mirrors carry little systematic error. A 2.45 pF MIM capacitor with a 1.3 kOhm nulling resistor compensates the loop against the 1.8 pF reservoir on the dummy node.

The pfet loads of the nfet pair are 16/0.5 um. The first cut used 4/1 um, which needs 1.26 V of source-gate voltage at 10 uA, so at vctrl 1.25 V the nfet pair ran with 30 to 40 mV across it. The nominal error stayed small, but mismatch samples at ss_1v71_85c held the dummy node 12 to 48 mV above vctrl there. With the wider, shorter loads the pair keeps about 0.2 V at every corner.

A DC sweep with both currents steered into the dummy node gives the following difference between the dummy node and vctrl.

| Corner | 0.40 V (mV) | 0.45 V (mV) | 0.85 V (mV) | 1.25 V (mV) | 1.30 V (mV) |
|---|---|---|---|---|---|
| tt_1v80_27c | 2.1 | 2.0 | -0.1 | -0.4 | -0.4 |
| ss_1v71_85c | 2.7 | 2.6 | -0.1 | -0.5 | -0.5 |
| ff_1v89_m40c | 1.6 | 1.6 | -0.1 | -0.4 | -0.4 |

Six mismatch samples at ss_1v71_85c move the difference by up to 11 mV, which is about 5 ps. By design the amplifier draws about 180 uA, against 80 uA for the first one.

## Results

The pump bench takes the static phase error at vctrl 0.45, 0.85 and 1.25 V, with 16 mismatch samples at each corner. Its runs of the schematic give the following.

| Corner | vctrl (V) | Mean (ps) | Sigma (ps) | Mean - 3 sigma (ps) | Mean + 3 sigma (ps) |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.45 | 8.0 | 6.9 | -12.7 | 28.7 |
| tt_1v80_27c | 0.85 | -1.6 | 5.3 | -17.4 | 14.1 |
| tt_1v80_27c | 1.25 | -3.8 | 5.2 | -19.5 | 11.9 |
| ss_1v71_85c | 0.45 | 13.1 | 8.8 | -13.4 | 39.6 |
| ss_1v71_85c | 0.85 | 2.2 | 6.9 | -18.6 | 22.9 |
| ss_1v71_85c | 1.25 | -0.5 | 6.7 | -20.5 | 19.6 |
| ff_1v89_m40c | 0.45 | 2.4 | 5.2 | -13.1 | 17.8 |
| ff_1v89_m40c | 0.85 | -8.1 | 4.5 | -21.6 | 5.4 |
| ff_1v89_m40c | 1.25 | -11.0 | 4.7 | -25.0 | 3.1 |

Every point holds the specification's 40 ps. The slow corner at 0.45 V has only 0.4 ps to spare. The mean there sits 11 ps above its value at 0.85 V, and the same sample moves by about the same amount at every vctrl, so the shift is systematic. The amplifier accounts for about 1 ps of it (2.6 mV nominal at that point). The up current exceeds the down current by 1 to 2% at 0.45 V and falls 3 to 4% below it at 1.25 V, and the charge that the steering switches inject changes with vctrl. Either of these is the next place to centre the low end if the margin is needed.
