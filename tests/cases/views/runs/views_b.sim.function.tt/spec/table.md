| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| swing | at least 0 | 614 | mV | tt | 614 | 614 | met on the schematic |
| power | at least 0 | 16.12 | mW | tt | 16.12 | 16.12 | met on the schematic |
| function_typical | at least 0 | 8.198 | GHz | tt | 8.198 | 8.198 | met on the schematic |
| function_corners | at least 0 | 89.78 | deg | tt | 89.78 | 89.78 | met on the schematic |
