v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench of comparator: runs the signoff bench deck tb_cmp.sp} 0 -60 0 0 0.4 0.4 {}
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
.include CACE\{root\}/tb_cmp.sp
.param i_ref=CACE\{i_ref\}
.control
* The bench keeps its figures in variables, in nA, us and uA. Write them in A and s
* into a plot of their own, so the data file holds one line. The offset goes first
* because the datasheet page reads a mismatch sample from the column after the scale.
* A mismatch sample ends after its sweep, so it has no delay to write.
setplot new
let offset = $offset_na * 1e-9
let resolution = $resolution_na * 1e-9
let i_q = $i_q_ua * 1e-6
set wr_singlescale
if $sample < 0.5
  let delay = $delay_us * 1e-6
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data offset resolution delay i_q
else
  wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data offset resolution i_q
end
.endc
"}
