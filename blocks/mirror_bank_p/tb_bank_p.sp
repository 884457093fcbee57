* bank_p: weight error of the pfet mirror bank over the comparator window
Xdut iref ibias out8 out4 out2 out1 vdd mirror_bank_p
Vdd vdd 0 {vdd}

* reference and cascode bias, one unit (I_ref/16) for the bias
.param i_ref=50u
Iref iref 0 {i_ref}
Ibias ibias 0 {i_ref/16}

* every output held at one voltage through its own current sensor
Vhold hold 0 1.1
Vsense8 out8 hold 0
Vsense4 out4 hold 0
Vsense2 out2 hold 0
Vsense1 out1 hold 0

.option klu

* Converge tightly. At the default reltol of 1e-3 some extractions settled 0.4 %
* off in the reference, which reads as 0.5 LSB on the 8-unit output.
.option reltol=1e-6

* Start near the operating point. A start that needs gmin stepping can end
* loosely converged: the signoff run at 22c20d9 read 0.52 LSB for 0.003 LSB at ss, 27 C.
.nodeset v(iref)=1.3 v(ibias)=0.75

.control
dc vhold 1.1 1.95 0.025

* worst output error over the window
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

* unit drain-source voltages, every group's units against the rail
let vds_ref = v(vdd) - v(xdut.ref_mid)
let vds_out8 = v(vdd) - v(xdut.out8_mid)
let vds_out4 = v(vdd) - v(xdut.out4_mid)
let vds_out2 = v(vdd) - v(xdut.out2_mid)
let vds_out1 = v(vdd) - v(xdut.out1_mid)
let unit_vds_min_v = vecmin(vds_ref)
let unit_vds_max_v = vecmax(vds_ref)
if vecmin(vds_out8) < unit_vds_min_v
  let unit_vds_min_v = vecmin(vds_out8)
end
if vecmax(vds_out8) > unit_vds_max_v
  let unit_vds_max_v = vecmax(vds_out8)
end
if vecmin(vds_out4) < unit_vds_min_v
  let unit_vds_min_v = vecmin(vds_out4)
end
if vecmax(vds_out4) > unit_vds_max_v
  let unit_vds_max_v = vecmax(vds_out4)
end
if vecmin(vds_out2) < unit_vds_min_v
  let unit_vds_min_v = vecmin(vds_out2)
end
if vecmax(vds_out2) > unit_vds_max_v
  let unit_vds_max_v = vecmax(vds_out2)
end
if vecmin(vds_out1) < unit_vds_min_v
  let unit_vds_min_v = vecmin(vds_out1)
end
if vecmax(vds_out1) > unit_vds_max_v
  let unit_vds_max_v = vecmax(vds_out1)
end
let unit_vds_spread_mv = (unit_vds_max_v - unit_vds_min_v) * 1000

print weight_err_lsb
print err8
print err4
print err2
print err1
print unit_vds_min_v
print unit_vds_spread_mv
.endc
.end
