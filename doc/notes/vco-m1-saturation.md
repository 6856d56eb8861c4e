# M1 leaves saturation at the fast corner

M1 has its drain on the centre tap at vdd, so it enters triode whenever its gate rises more than a threshold above vdd, whatever C1/C2 is. With the full 8 mA tail the tank crest rose 1.20 V above vdd at ff_1v89_m40c against a threshold of 0.85 V (1.02 V against 0.84 V at typical). The slow corner needs the full tail to start with a gain of 2, so a fixed tail could not keep M1 saturated at ff as well.

The tail trim now lowers the tail once the core has started, until amp_detect no longer asserts amp_high. The vco bench takes the least Vth − Vgd of M1 and M2 over the settled cycles at each code that the trim leaves, every band at vctrl 0.40 and 1.30 V, with Vth read from the model at each instant.

| Corner | m1_saturation_margin_v |
|---|---|
| tt_1v80_27c | 0.352 |
| ss_1v71_85c | 0.342 |
| ff_1v89_m40c | 0.348 |

These are schematic figures from `signoff sim signoff/gincolt.toml vco`, and the project row vco_m1_saturation holds the margin at 0 or more at every corner.
