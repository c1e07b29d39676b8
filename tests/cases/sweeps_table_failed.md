| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong decisions at +-2 mV | at most 0 |  | decisions |  |  |  | not measured |
