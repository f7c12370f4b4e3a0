| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 20 | 21 | dB | slow | 21 | 23.5 | met on the schematic |
| Noise figure | at most 5.5 | 5 | dB | slow | 4.4 | 5 | met on the schematic |
| Offset | at most 25 | 14 | mV | slow sample 2 | 0.5 | 14 | met on the schematic |
| Wake | at most 3 | 2.7 | us | slow gain_lo=0 | 2.4 | 2.7 | met on the schematic |
| Power | at most 48 | 45.2 | uW | tt | 45.2 | 45.2 | met on the schematic |
| Pad capacitance | at most 100 | 67.5 | fF | fast | 65.7 | 67.5 | met on the schematic |
| THD | at most -40 | -38 | dBc | slow | -46 | -38 | missed on the schematic |
| Stretch: noise figure | at most 4 | 4.4 | dB | tt | 4.4 | 4.4 | missed on the schematic (stretch) |
| Phase margin in reset | at least 45 | 106.5 | deg | slow | 106.5 | 119.5 | met on the schematic |
| Model gain error | at most 0.5 | 0.14 | dB | fast | 0.04 | 0.14 | met |
| Sequencer failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow | at least 0 | -0.25 | ns | tt | -0.25 | -0.25 | missed |
| Hold slack, slow | at least 0 | 0.3 | ns | tt | 0.3 | 0.3 | met |
