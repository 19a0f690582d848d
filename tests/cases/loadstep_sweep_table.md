| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak output deviation against the rail capacitance | at most 150 | 227.6 | mV | ss_hot cload=0 | 138.85 | 227.6 | missed on the schematic |
