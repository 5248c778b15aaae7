| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst vertical eye # at the slicer inputs | at least 40 | 47.5 | mV | slow | 47.5 | 63.25 | met on the schematic |
| largest slicer offset after trim | at most 10 | 6.125 | mV | typical sample 2 | 1.5 | met on the schematic |
