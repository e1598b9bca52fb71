| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain (transistors) | at least 60 | 70.5 | dB | ss_cold | 70.5 | 75.25 | met on the schematic |
| Integral nonlinearity (model) | at most 1 |  | LSB |  |  |  | not measured |
| Switch leakage (transistors) | at most 50 | 8.5897 | ss_cold temp=125 | 0.20086 | 8.5897 | met on the schematic |
