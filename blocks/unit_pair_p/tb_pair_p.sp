* pair_p: ratio error of the pfet unit pair
Xdut in out vdd unit_pair_p
Vdd vdd 0 {vdd}

* input unit carries I_ref/16
.param i_ref=50u
Iin in 0 {i_ref/16}

* output drain held at the input drain voltage
Ehold hold 0 in 0 1
Vsense hold out 0

.control
op
let iunit = @iin[dc]
let iout = -i(vsense)
let ratio_err_pct = (iout / iunit - 1) * 100
let drain_v = v(in)
print ratio_err_pct
print drain_v
.endc
.end
