| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Design limit: worst \|TOP_P - source\| at the sampling instant | at most 0.25 | 1.008 | LSB | slow | 1.008 | 1.008 | missed on the schematic |
