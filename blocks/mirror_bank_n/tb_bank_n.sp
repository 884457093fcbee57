* bank_n: weight error of the nfet mirror bank over the comparator window
Xdut iref ibias out8 out4 out2 out1 0 mirror_bank_n
Vdd vdd 0 {vdd}

* reference and cascode bias, one unit (I_ref/16) for the bias
.param i_ref=50u
Iref vdd iref {i_ref}
Ibias vdd ibias {i_ref/16}

* every output held at one voltage through its own current sensor
Vhold hold 0 1.1
Vsense8 hold out8 0
Vsense4 hold out4 0
Vsense2 hold out2 0
Vsense1 hold out1 0

.option klu

.control
dc vhold 1.1 1.95 0.025
let iunit = @iref[dc] / 16
let lsb = @iref[dc] / 256
let err8 = vecmax(abs(i(vsense8) - 8 * iunit)) / lsb
let err4 = vecmax(abs(i(vsense4) - 4 * iunit)) / lsb
let err2 = vecmax(abs(i(vsense2) - 2 * iunit)) / lsb
let err1 = vecmax(abs(i(vsense1) - 1 * iunit)) / lsb
let weight_err_lsb = err8
if err4 > weight_err_lsb
  let weight_err_lsb = err4
end
if err2 > weight_err_lsb
  let weight_err_lsb = err2
end
if err1 > weight_err_lsb
  let weight_err_lsb = err1
end
print weight_err_lsb
print err8
print err4
print err2
print err1
.endc
.end
