| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 50 | 48.5 | dB | ss_cold | 48.5 | 63 | missed on the schematic |
| largest spur | at least 70 | 72 | dB | tt | 72 | 72 | met on the schematic (stretch) |
