| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error as above, over the fixed-seed mismatch run | at most 1.5 | 2.28 | %FS | ss_cold code=8 sample 55 | 0.021 | 2.28 | missed on the schematic |
