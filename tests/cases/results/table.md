| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference spur at 100 MHz offset, untrimmed | at most -45 | -95.159 | dBc | tt_1v80_27c | -95.159 | -95.159 | met on the schematic |
| Loop bandwidth over the output range | at least 0.7, at most 1.3 | 1.29 | MHz | ff_1v89_m40c | 0.888 | 1.29 | met on the schematic |
| Settled phase error, behavioural VCO and dividers fitted at the corner | at most 5 | 0.3 | ps | ss_1v71_85c | 0.1 | 0.3 | met on the schematic |
