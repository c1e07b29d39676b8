| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fixed capacitance of TOP_N | at least 0.7, at most 1.3 | 0.95 | u | fast | 0.95 | 0.95 | met on the schematic |
| Fixed capacitance of TOP_P | at least 0.7, at most 1.3 | 1.34 | u | fast | 1.34 | 1.34 | missed on the schematic |
