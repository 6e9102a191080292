| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tuning_low | at least 0 | 7.714 | GHz | tt | 7.714 | 7.714 | met on the schematic |
| tuning_high | at least 0 | 8.657 | GHz | tt | 8.657 | 8.657 | met on the schematic |
