| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 20 | 21 | dB | ss_cold | 21 | 21.8 | met on the schematic |
| i1_headroom | at least 20 | 30 | mV | ss_cold | 30 | 110 | met on the schematic |
