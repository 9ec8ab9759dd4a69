| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain | at least 6.8, at most 9.2 | 7.2 | mV/fC | ss_cold | 7.2 | 8.8 | met on the schematic |
| Delay difference | at most 2.5 | 4.3 | ns | ss_cold | 4.3 | 4.3 | missed on the schematic |
