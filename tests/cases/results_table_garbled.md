| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static VLO at zero load | at least 3.22 | 3.30 |
