| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Dead time | at most 10 | 8 | ns | ss_hot | 4 | 8 | met |
| Window of a code | at least 14, at most 30 | 29 | ns | ss_cold | 16 | 29 | met |
| Slack | at least 0 | 0.5 | ns | tt | 0.5 | 0.5 | met |
| Peak voltage | at most 1.98 | 2.0 | V | ff_cold | 1.9 | 2.0 | missed |
| Model | at most 5 |  | % |  |  |  | not measured |
