| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tuning_low | at least 0 | 7.648 | GHz | ss_hot | 7.648 | 7.648 | met on the schematic |
| tuning_high | at least 0 | 8.301 | GHz | ss_hot | 8.301 | 8.301 | met on the schematic |
