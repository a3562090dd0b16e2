| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output over line, load and temperature, mean plus 3 sigma of mismatch | at least -530, at most -470 | -478.7 | mV | ff_hot temp=-20.0 vneg=-1.2 | -478.7 | -478.7 | met on the extracted netlist |
