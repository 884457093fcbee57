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

[[spec]]
name = "c_ratio_mean"
figure = "pair_c.ratio_err_pct"
min = -0.1
max = 0.1
unit = "%"
cell = "case_pair"
about = "ratio error of the case pair, nominal"
at = {temp = [-40, 85]}

[[spec]]
name = "other_gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
cell = "other_block"
about = "gain of another block"

[[spec]]
name = "c_ratio_sigma"
figure = "pair_c.ratio_err_pct"
max = 0.3
statistic = "sigma"
samples = 3
unit = "%"
cell = "case_pair"
about = "sigma of the ratio error of the case pair"

[[spec]]
name = "k_weight_err"
figure = "bank_k.weight_err_lsb"
max = 0.1
unit = "LSB"
cell = "case_bank"
about = "weight error of the case bank, nominal"
at = {temp = [-40, 85]}

[[spec]]
name = "k_mismatch"
figure = "bank_k.weight_err_lsb"
max = 0.5
statistic = "3sigma"
samples = 3
unit = "LSB"
cell = "case_bank"
about = "weight error of the case bank over mismatch samples"
