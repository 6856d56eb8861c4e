| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step between adjacent DTC codes (worst at the slow corner) | at most 2.5 | 2.3 | ps | ss_1v71_85c | 0.88 | 2.3 | met |
