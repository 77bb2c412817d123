kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "gain_in"
figure = "coef.a_in"
min = 0.97
max = 1.03
unit = "V/V"
about = "input-path gain"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}

[[spec]]
name = "coef_l1"
figure = "coef.a_l1"
min = 0.2425
max = 0.2575
unit = "V/V"
about = "first loop-path coefficient"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}

[[spec]]
name = "coef_l2"
figure = "coef.a_l2"
min = 0.2425
max = 0.2575
unit = "V/V"
about = "second loop-path coefficient; single-sided"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}

[[spec]]
name = "mm_in"
figure = "coef.a_in"
samples = 4
statistic = "sigma/mean"
max = 0.00333
about = "input-path gain mismatch"

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 100
unit = "uV rms"
stretch = true
about = "sampled kT/C noise"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}
