| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ratio error of the case pair, nominal | at least -0.1, at most 0.1 | 0.062 | % | ss temp=85 | -0.045 | 0.062 | met |
| gain of another block | at least 40 |  | dB |  |  |  | not measured |
| sigma of the ratio error of the case pair | at most 0.3 | 0.25166 | % | tt, sigma of 3 samples | 0.25166 | 0.25166 | met |
| weight error of the case bank, nominal | at most 0.1 | 0.034 | LSB | ss temp=85 | 0.012 | 0.034 | met |
| weight error of the case bank over mismatch samples | at most 0.5 | 0.29748 | LSB | tt, 3sigma of 3 samples | 0.022523 | 0.29748 | met |
