| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the drawn ring | at least 600 | 774.8 | MHz | slow | 774.8 | 1465.4 | met |
