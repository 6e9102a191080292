| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| swing | at least 0 | 614.2 | mV | tt | 614.2 | 614.2 | met on the schematic |
| power | at least 0 | 16.12 | mW | tt | 16.12 | 16.12 | met on the schematic |
| function_typical | at least 0 | 8.201 | GHz | tt | 8.201 | 8.201 | met on the schematic |
| function_corners | at least 0 | 89.79 | deg | tt | 89.79 | 89.79 | met on the schematic |
