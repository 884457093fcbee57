* feedback: the switched hysteresis currents of the comparator in either state
Xdut in ibias out outb vdd 0 comparator
Vdd vdd 0 {vdd}
.param i_ref=50u
Ibias vdd ibias {i_ref/256}
Cin in 0 1p
Gin 0 in drive 0 1n
Vdrive drive 0 pwl(0 -100 40u -100 40.1u 100 80u 100)
.option klu reltol=1e-6
.nodeset v(xdut.tail)=0.5 v(xdut.a)=2 v(xdut.b)=0.6 v(in)=1.5
.save all @m.xdut.xmhns.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmhps.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
tran 0.1u 80u
meas tran sink find @m.xdut.xmhns.msky130_fd_pr__nfet_g5v0d10v5[id] at=39.9u
meas tran source find @m.xdut.xmhps.msky130_fd_pr__pfet_g5v0d10v5[id] at=79.9u
let sink_na = abs(sink) * 1e9
let source_na = abs(source) * 1e9
print sink_na source_na
.endc
.end
