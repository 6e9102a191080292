| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tuning_low | at least 0 | 7.712 | GHz | tt | 7.712 | 7.712 | met on the schematic |
| tuning_high | at least 0 | 8.655 | GHz | tt | 8.655 | 8.655 | met on the schematic |
