| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ends, every corner | at most 2 | 0.25 | LSB | slow | 0.25 | 0.25 | met on the schematic |
| Ends, 1 Ohm source | at most 2 | 2.75 | LSB | slow rsource=1 | 2.75 | 2.75 | missed on the schematic |
| Ends, 300 Ohm source | at most 2 | 0.75 | LSB | slow rsource=300 | 0.75 | 0.75 | met on the schematic |
