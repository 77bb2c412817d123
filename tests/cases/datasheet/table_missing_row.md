| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-path gain | at least 0.97, at most 1.03 | 0.9931 | V/V | ss temp=125 vdd=3.6 | 0.9931 | 1.0002 | met |
| first loop-path coefficient | at least 0.2425, at most 0.2575 | 0.2514 | V/V | ss temp=-40 vdd=3.0 | 0.2500 | 0.2514 | met |
| input-path gain mismatch | at most 0.00333 | 0.0001 |  | tt, sigma/mean of 4 samples | 0.0001 | 0.0001 | met |
| sampled kT/C noise | at most 100 | 182.04 | uV rms | ss temp=125 vdd=3.0 | 127.69 | 182.04 | missed (stretch) |
