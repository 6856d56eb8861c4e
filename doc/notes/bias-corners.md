# Bias over temperature and resistor corners

The beta multiplier runs near weak inversion, so its current rises with absolute temperature and falls with the res_high_po sheet resistance. At the three corners of the specification the two cancel, because the slow corner is hot with high resistance and the fast corner is cold with low resistance, and ib_vco stays within 5% of 100 uA. At the crossings they add.

| Case | ib_vco | ib_cp | Start-up | Preset settle |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap high | 67.0 uA | 17.3 uA | 357 ns | 568 ns |
| ff, 1.71 V, 85 C, res and cap low | 146.8 uA | 21.4 uA | 33 ns | 171 ns |
| ss, 1.71 V, 85 C, res and cap low | 155.0 uA | 21.8 uA | 95 ns | 214 ns |
| ff, 1.89 V, -40 C, res and cap high | 66.4 uA | 18.9 uA | 78 ns | 197 ns |

These runs are outside CI. The bias currents move by -34% to +55% there, and the slow-cold case misses the start-up and preset rows. A flat current would need a CTAT term beside the beta multiplier, and the resistor corner would still leave 14%. A current rising with temperature also suits the VCO, whose tank Q falls from 14.9 at -40 C to 9.0 at 85 C. The slow preset settling at -40 C comes from the hold switch (see the presets note).
