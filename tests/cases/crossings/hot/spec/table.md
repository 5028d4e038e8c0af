| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale sink current at code 31, untrimmed, extracted | at least 223.2, at most 272.8 | 248.21 | uA | slow_cold temp=70.0 | 248.21 | 248.21 | met on the schematic |
| Phase margin of the sink's regulation loop at codes 1 and 31 | at least 45 | 72.982 | deg | slow_cold code=1 temp=70.0 | 72.982 | 80.613 | met on the schematic |
