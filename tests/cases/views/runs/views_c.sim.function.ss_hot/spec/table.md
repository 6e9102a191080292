| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| swing | at least 0 | 444 | mV | ss_hot | 444 | 444 | met on the schematic |
| power | at least 0 | 16.12 | mW | ss_hot | 16.12 | 16.12 | met on the schematic |
| function_typical | at least 0 | 7.957 | GHz | ss_hot | 7.957 | 7.957 | met on the schematic |
| function_corners | at least 0 | 89.71 | deg | ss_hot | 89.71 | 89.71 | met on the schematic |
