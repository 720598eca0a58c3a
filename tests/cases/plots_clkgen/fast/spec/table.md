| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clk1 falling to clk2 rising, at half supply | at least 50, at most 200 |  | ns |  |  |  | not measured |
