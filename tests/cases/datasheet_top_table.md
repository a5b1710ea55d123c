| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| shorter pulse of clk_tile on the reference | at least 45 | 49.87 | % | slow | 49.87 | 49.94 | met |
