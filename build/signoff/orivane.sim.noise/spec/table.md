| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| noise figure at 28 GHz from the antenna port, duplexer loss included, source at 290 K | at most 7 | 5.3187 | dB | tt | 5.3187 | 5.3187 | met on the schematic |
| nf_28g_stretch | at most 5.5 | 5.3187 | dB | tt | 5.3187 | 5.3187 | met on the schematic (stretch) |
