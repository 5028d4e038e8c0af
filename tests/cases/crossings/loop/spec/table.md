| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest electrode residual over the last 5 of 15 periods, either 1% excess, code 31, every corner | at most 50 | 31.2 | mV | slow_cold excess=1 rs=5000 temp=70.0 | 31.2 | 31.2 | met on the schematic |
