| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Two-sided row near its upper limit | at least -5, at most 5 | 4.5 | % | tt | -1 | 4.5 | met on the schematic |
| Two-sided row near its lower limit | at least -5, at most 5 | -3 | % | ss | -3 | 1 | met on the schematic |
| Lower limit only | at least 55 | 60.5 | deg | ss | 60.5 | 90 | met on the schematic |
| Upper limit only | at most 0.9 | 0.3 | mA | tt | 0.3 | 0.3 | met on the schematic |
| Outside its limit | at most 5 | 5.5 | %FS | ff | 1 | 5.5 | failed on the schematic |
| Not measured yet | at least -2, at most 2 |  | % |  |  |  | not measured |
