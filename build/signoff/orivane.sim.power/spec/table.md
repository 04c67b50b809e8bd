| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power in receive, bias included, reference current excluded | at most 30 | 14.639 | mW | tt | 14.639 | 14.639 | met on the schematic |
