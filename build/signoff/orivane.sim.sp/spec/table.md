| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst S21 from the antenna port, 24.25 to 29.5 GHz | at least 10 | 22.322 | dB | tt | 22.322 | 22.322 | met on the schematic |
| worst S11 at the antenna port, 24.25 to 29.5 GHz | at most -7 | -9.6944 | dB | tt | -9.6944 | -9.6944 | met on the schematic |
| lowest Rollett stability factor K, 1 to 60 GHz | at least 1 | 57.248 |  | tt | 57.248 | 57.248 | met on the schematic |
