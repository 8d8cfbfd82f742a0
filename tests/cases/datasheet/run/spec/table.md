| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain | at least 60 | 59.9 | dB | ff_hi | 59.9 | 61.5 | missed |
| \|ramp 1 - ramp 2\| over the window | at least 0.4, at most 0.6 | 0.395 | % FS | ss_lo | 0.395 | 0.58 | missed on the schematic |
| the offset row over 4 mismatch samples | at least 0.4, at most 0.6 | 0.55 | % FS | tt sample 3 | 0.47 | 0.55 | met on the schematic |
| bounding box of amp | at most 1000 |  | um2 |  |  |  | not measured |
| mean supply current | at most 100 | 100.2 | uA | tt | 80 | 100.2 | missed on the schematic (stretch) |
| SEIR error | at most 0.7 |  | LSB |  |  |  | not measured (stretch) |
| least and greatest input common mode | at least 0.25, at most 1.55 | 1.552 | V | ff_hi bias=1.1 | 0.29 | 1.552 | missed on the schematic |
