| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| swing | at least 0 | 443 | mV | ss_hot | 443 | 443 | met on the schematic |
| power | at least 0 | 16.12 | mW | ss_hot | 16.12 | 16.12 | met on the schematic |
| function_typical | at least 0 | 7.955 | GHz | ss_hot | 7.955 | 7.955 | failed: the run stopped |
| function_corners | at least 0 | 89.7 | deg | ss_hot | 89.7 | 89.7 | met on the schematic |
