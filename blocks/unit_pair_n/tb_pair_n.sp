* pair_n: ratio error of the nfet unit pair
Xdut in out 0 unit_pair_n
Vdd vdd 0 {vdd}

* input unit carries I_ref/16
Iin vdd in 3.125u

* output drain held at the input drain voltage
Ehold hold 0 in 0 1
Vsense hold out 0

.control
op
let iout = i(vsense)
let ratio_err_pct = (iout / 3.125e-6 - 1) * 100
let drain_v = v(in)
print ratio_err_pct
print drain_v
.endc
.end
