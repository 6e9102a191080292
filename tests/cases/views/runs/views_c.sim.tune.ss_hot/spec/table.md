| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tuning_low | at least 0 | 7.65 | GHz | ss_hot | 7.65 | 7.65 | met on the schematic |
| tuning_high | at least 0 | 8.303 | GHz | ss_hot | 8.303 | 8.303 | met on the schematic |
