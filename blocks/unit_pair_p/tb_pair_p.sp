* pair_p: ratio error of the pfet unit pair
Xdut in out vdd unit_pair_p
Vdd vdd 0 {vdd}

* input unit carries I_ref/16
Iin in 0 3.125u

* output drain held at the input drain voltage
Ehold hold 0 in 0 1
Vsense hold out 0

.control
op
let iout = -i(vsense)
let ratio_err_pct = (iout / 3.125e-6 - 1) * 100
let drain_v = v(in)
print ratio_err_pct
print drain_v
.endc
.end
