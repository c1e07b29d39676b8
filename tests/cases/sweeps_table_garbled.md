| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fixed capacitance of TOP_N | at least 0.7, at most 1.3 | 1.2249 | met on the schematic |
