| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pattern 1010110011100010 (ones 60%, zeros 40%) at the centre code: wrong or missing decisions | at most 0 |  | bits |  |  |  | not measured |
