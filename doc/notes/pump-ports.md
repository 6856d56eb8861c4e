# Pump and filter ports

Two ports were added to the block table's lists.

| Block | Ports |
|---|---|
| pfd | vdd vss ref fb up upb dn dnb |
| charge_pump | vdd vss up upb dn dnb en trim1 trim0 iref ib_amp vctrl |
| loop_filter | vdd vctrl vss vlo vmid vhi hold1 hold0 |

The pump's output current is mirrored from iref, which the bias block derives as VDD·k/Rref (ib_cp, 20 uA), so that Icp·R1 follows VDD alone. Its replica amplifier must not run from that current, because its bias would then move with the pump trim reference and the resistor corner. It is biased from the beta multiplier instead, through ib_amp (20 uA into a diode-connected nfet inside the pump).

The filter's hold decoder and its transmission gates need the supply, so the filter has a vdd port. The preset is applied to the top of C1 rather than to vctrl. vctrl then follows through R1 with the R1·C2 time constant (42 ns), whereas a preset on vctrl would charge C1 through R1 with a time constant of 0.66 us and leave C1 off its preset after the 0.3 us settle. The pump must be disabled (en low) while hold is not 00.

| hold1 hold0 | Top of C1 connected to |
|---|---|
| 00 | nothing |
| 01 | vlo |
| 10 | vmid |
| 11 | vhi |
