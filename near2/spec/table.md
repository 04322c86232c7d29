| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 11 | 17.346 | dB | ff_hot | 17.3 | 20.1 | met |
| trimmed | at most 1 | 0.4 | dB | ff_cold sample 2 | 0.01 | 0.4 | met |
| model | at most 0.5 |  | dB |  |  |  | not measured |
