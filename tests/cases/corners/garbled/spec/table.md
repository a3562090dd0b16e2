| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VNEG ripple rejection at 1 MHz | at least 45 | 43.5 | dB | ff_hot_low iload=0.0002 vneg=-1.8 | 43.5 | 70.91 | missed on the extracted netlist |
