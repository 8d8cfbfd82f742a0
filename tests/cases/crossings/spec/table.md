| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain | at least 60 | 66.2 | dB | x_hi | 66.2 | 70.5 | met |
| offset between the ramps | at least 0.4, at most 0.6 | 0.58 | % FS | x_hi | 0.45 | 0.58 | met |
| mean supply current | at most 100 | 99.5 | uA | x_lo | 80 | 99.5 | met (stretch) |
| common-mode drift, printed | no limit | 0.01 | V | x_lo | 0.01 | 0.02 | printed |
| least and greatest input common mode | at least 0.25, at most 1.55 | 1.552 | V | x_hi bias=1.1 | 0.29 | 1.552 | missed |
