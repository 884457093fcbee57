v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench of mirror_bank_p: runs the signoff bench deck tb_bank_p.sp} 0 -60 0 0 0.4 0.4 {}
C {code_shown.sym} 0 0 0 0 {name=models only_toplevel=false value="
.param MC_MM_SWITCH=CACE\{mismatch\}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_fet_CACE\{corner\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_res_nom.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_cap_nom.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_global.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_fet.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_bjt.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_diodes.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_resistors.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_capacitors.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/corners/CACE\{corner\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/corners/CACE\{corner\}/specialized_cells.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
"}
C {code_shown.sym} 0 520 0 0 {name=bench only_toplevel=false value="
* Magic's rcx extraction in CACE leaves the well node with capacitors only, which
* makes the DC solve singular. A 1e15 ohm shunt on every node ties it at 1 fA per volt.
.option rshunt=1e15
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/tb_bank_p.sp
.param i_ref=CACE\{i_ref\}
.control
* Copy the figures into a plot of their own, so the data file holds one line and not
* a line per point of the sweep. The first vector becomes the scale of the new plot.
setplot new
let weight_err_lsb = dc1.weight_err_lsb
let err8 = dc1.err8
let err4 = dc1.err4
let err2 = dc1.err2
let err1 = dc1.err1
set wr_singlescale
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data weight_err_lsb err8 err4 err2 err1
.endc
"}
