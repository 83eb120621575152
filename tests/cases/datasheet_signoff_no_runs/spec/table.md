| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 27 GHz | at least 6 | 7.2946 | dB | slow | 7.2946 | 10.927 | met on the schematic |
| Collector \|Z(2f0)\| over Re Z(f0) at 24 GHz, the output network's design target | at least 2.5 | 0.37586 |  | slow | 0.37586 | 0.98198 | missed on the schematic (stretch) |
| PAE at 24 GHz, 3 dBm input, model | at least 12 |  | % |  |  |  | not measured |
