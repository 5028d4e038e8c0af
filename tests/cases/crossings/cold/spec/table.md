| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale sink current at code 31, untrimmed, extracted | at least 223.2, at most 272.8 | 230.5 | uA | fast_hot temp=0.0 | 230.5 | 230.5 | met on the schematic |
| Phase margin of the sink's regulation loop at codes 1 and 31 | at least 45 | 40.1 | deg | fast_hot code=1 temp=0.0 | 40.1 | 66.2 | missed on the schematic |
