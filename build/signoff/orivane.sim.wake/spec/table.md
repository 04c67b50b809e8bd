| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled 28 GHz tone gain, antenna port to load, whole circuit in transient | at least 10 | 22.672 | dB | tt | 22.672 | 22.672 | met on the schematic |
| settled 28 GHz tone gain, antenna port to load, whole circuit in transient | at least 10 | 22.672 | dB | tt | 22.672 | 22.672 | met on the schematic |
| EN rising to the output tone staying within 1 dB of its settled level, 80 ns run | at most 50 | 19.821 | ns | tt | 19.821 | 19.821 | met on the schematic |
