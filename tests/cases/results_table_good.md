| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static VLO at zero load | at least 3.22, at most 3.38 | 3.30 | V | tt | 3.29 | 3.30 | met on the schematic |
| Sleep current from both supplies | at most 10 | 8.7 | uA | tt | 8.7 | 8.7 | met on the schematic |
