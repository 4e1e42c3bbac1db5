| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at mid codes | at least 31, at most 33 | 31.98 | MHz | typical | 31.98 | 31.98 | met on the schematic |
| Duty cycle | at least 45, at most 55 | 56.2 | % | slow | 50.1 | 56.2 | missed on the schematic |
| Period jitter | at most 100 |  | ps |  |  |  | not measured |
