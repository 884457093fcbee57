# Current comparator

The comparator decides the sign of the net current into a summing node. In the
converter the node IN collects an NMOS copy of the input current and the PMOS weights
of the bits already decided, and the comparator says whether the copy or the weights
are larger. It follows the current comparator of the current-to-voltage converter
paper, section 4.2 and Fig. 11: the summing node is compared with a replica node that
sits where the summing node sits at balance, through a matched input pair, and the
result is restored to CMOS levels.

## Operation

Two clamps hold IN near its balance voltage. The nfet clamp NC sources current from
VDD when IN falls, and the pfet clamp PC sinks current to VSS when IN rises. Their
gates, vgn and vgp, are set so that both carry a few tens of nanoamperes at balance.
Between the clamps the node is a capacitance charged by the net input current, so any
net current moves it, and the clamps limit the movement. In the run named under
Performance, at tt, 27 C, IN settles 41 mV below the replica node with 100 nA drawn
out of it and 34 mV above with 100 nA fed in, and 0.26 V below and 0.23 V above with
the 25 uA that a stage-1 summing node carries at full scale.

The replica node rpl carries twins of the two clamps, NR and PR, on the same gates and
with nothing else on it. It therefore settles where IN settles with no net input
current, whatever the corner, and the input pair compares IN with rpl. The pair's
voltage offset gives only a small current offset, because it is multiplied by the
clamps' conductance at balance, which the small standing current keeps low.

A replica stack sets the clamp gates. A divider of 13 equal segments of
sky130_fd_pr__res_xhigh_po_0p35 holds the stack's middle node rep at 6/13 of the
supply, 1.52 V, near the middle of the window of 1.1 to 1.95 V in which the mirror
banks are accurate. An nfet NB and a pfet PB of the clamps' size carry a current
derived from IBIAS down from vgn to rep and from rep to vgp, so the clamps conduct
that current when IN sits at rep. The divider keeps the operating point inside the
window at every corner, because its tap is a ratio of matched resistors.

The input pair is a cross-coupled quad of nfets in common centroid, inside a dummy
ring and a p+ guard ring. A pfet mirror loads it, a pfet common-source stage with an
nfet current-source load follows, and two inverters give OUT and OUTB. OUT rises when
the current into IN exceeds the trip.

OUTB switches a small current into IN for hysteresis: a pfet source feeds IN when OUT
is high and an nfet sink draws from it when OUT is low, about 8 nA and 4.5 nA on the
schematic at tt, 27 C (`tests/test_comparator_bench.py` reads them). An input held
inside the hysteresis band therefore keeps its output at a rail, which is the
held-input case of the design review (S1).

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | inout | summing node; the comparator decides the sign of the current into it |
| IBIAS | in | bias current, one stage-2 unit (I_ref/256, 195 nA) into an nfet diode |
| OUT | out | high when the current into IN exceeds the trip |
| OUTB | out | complement of OUT; it also switches the hysteresis currents |
| VDD | supply | 3.3 V |
| VSS | supply | ground, bulk of every nfet, the guard rings and the divider's substrate |

The converter uses OUTB as the bit of a stage-1 comparator, whose copy sinks current
from IN, and OUT in stage 2, whose copy sources it. IBIAS must come from the
converter's fixed reference. The supply current counts the bias current, because the
bench feeds IBIAS from VDD.

## Devices

| Section | Devices |
|---|---|
| input pair | quad of 4 nfets W = 4 um, L = 8 um, 12 dummies |
| load and second stage | pfet mirror 2 x (W = 2 um, L = 10 um), pfet W = 2 um, L = 1 um, nfet load 2 x (W = 8 um, L = 2 um) |
| bias | nfet diode W = 8 um, L = 4 um on IBIAS, tail 4 x (W = 16 um, L = 4 um), pfet diode W = 8 um, L = 4 um |
| clamps, replica and stack | nfets 3 x (2 x W = 25 um, L = 0.5 um), pfets 3 x (6 x W = 25 um, L = 0.5 um) |
| replica stack sources | nfet and pfet W = 2 um, L = 10 um |
| hysteresis | stacks of two W = 2 um, L = 20 um devices, switches W = 1 um, L = 0.5 um |
| divider | 13 segments of sky130_fd_pr__res_xhigh_po_0p35, L = 43.75 um, 3.25 MOhm in all |

The block is built by `spangen.primitives.comparator_pair.Comparator`, whose parts
list is the one source of both views.

## Layout

The layout is drawn by `spangen/primitives/comparator_layout.py`. The nfet clamps,
the bias mirrors and the hysteresis sink lie in a p+ guard ring at the bottom, the
input quad is placed above them, the pfet clamps and the hysteresis source lie in an
nwell above the quad, and the divider is at the top. The second stage has guard
rings of its own to the right of the quad. The loads L1 and L2, the stage S and the
inverter pfets sit just under the ends of the quad's drain buses a and b, which run
on to them as metal2 tracks, and the sink SL and the inverter nfets sit below them.
Nets that join several rows rise in metal3 spines. IN, rpl and tail have their
spines on the left, and every other spine is on the right. The tap strips join their
guard rings in li, and each ring is tied to its rail once, by the rail track of its
bottom row. With a tie in every row, the rings lay in parallel with the rails, and the
extracted VSS held 968 resistors (at 54b5458) against 559 with one tie a ring (at
45f9580).

OUT, OUTB, c, hp and hn swing as OUT switches, so none of them runs beside a bias
net (vgn, vgp, rep, IBIAS, pbias or tail), in a channel or in a spine column. A
supply track or spine is placed between them instead. A few fF from OUTB onto vgn
and vgp, or from OUTB and hn onto IBIAS, turned OUT back right after it switched in
the slow sweeps of bench `cmp`, and the measured hysteresis vanished at the ff
corners. The layout tests check both rules.

## Benches

The bench `cmp` (`blocks/comparator/tb_cmp.sp`) loads IN with 1 pF and feeds it from
a bench source. Its searches are slow ramp transients, each started at a large
overdrive: -100 nA to +100 nA and back, at 0.2 nA/us between -40 and +40 nA. A DC
sweep cannot find a hysteresis in signoff's simulator mode, because every point of a
DC sweep there runs the whole operating-point procedure from its start and carries no
state from the point before, so an upward and a downward DC sweep gave the same trip.
The ramp's lag adds about 1 nA to the hysteresis, which the feedback check below
shows.

| Figure | Definition |
|---|---|
| resolution_na | input for OUT >= 3.0 V on the rising sweep minus input for OUT <= 0.3 V on the falling sweep |
| offset_na | midpoint of the rising and falling trips at mid-supply |
| hysteresis_na | rising minus falling trip at mid-supply |
| delay_us | from 100 nA below the trip, settled, stepped to 100 nA above, and back; the slower edge to OUT at mid-supply |
| i_q_ua | supply current with the input at zero, the larger of the two states, IBIAS included |
| held_rail_v | largest distance of OUT from its nearest rail with the input held at five points across the trip band, each hold entered from below and from above |
| in_min_v, in_max_v | lowest and highest voltage of IN over every analysis, 25 uA out of and into IN included |
| fs_supply_ua | supply current with 25 uA drawn out of IN, when the nfet clamp supplies it from VDD |
| noise_na | rms noise at the first stage's output from 100 Hz to 100 MHz, referred to the input by its gain at 100 Hz, with the hysteresis loop held open |
| hysteresis_noise_ratio | hysteresis over noise_na |
| in_cap_pf | capacitance of IN beyond the bench's 1 pF, from its reactance at 10 MHz |

The bench sets `reltol = 1e-6` and a node set on the tail and the first stage. At the
default reltol ngspice accepted a false operating point at ss, 27 C, with the tail at
0.07 V, and every measurement after it was spoiled.

## Performance

Every figure below comes from `signoff run signoff/primitives.toml` at commit
18aa56c, on the extraction with R and C, at tt, ss and ff and -40, 27 and 85 C,
with the mismatch rows over 40 fixed-seed samples at tt, 27 C. The block passes DRC
and LVS (77 devices) and covers 13,761 um^2.

| Row | Limit | Worst | Where |
|---|---|---|---|
| cmp_resolution | <= 100 nA | 14.39 nA | ss, -40 C |
| cmp_offset_nominal | -25 to +25 nA | -1.02 nA | ss, -40 C |
| cmp_offset, mean + 3 sigma | <= 50 nA | 17.16 nA | tt, 27 C |
| cmp_offset_low, mean - 3 sigma | >= -50 nA | -17.13 nA | tt, 27 C |
| cmp_delay | <= 2 us | 1.384 us | ss, 85 C |
| cmp_current | <= 5 uA | 3.79 uA | ff, -40 C |
| cmp_held_rail | <= 0.3 V | 74 uV | ff, -40 C |
| cmp_window_low | >= 1.1 V | 1.243 V | ss, 85 C |
| cmp_window_high | <= 1.95 V | 1.821 V | ss, 85 C |
| cmp_hysteresis | <= 19.5 nA | 14.38 nA | ss, -40 C |
| cmp_hysteresis_noise | >= 3 | 160 | ff, -40 C |

The last six rows are the project's own (`signoff/primitives.toml`). The hysteresis
lies between 13.7 and 14.4 nA at the nine corner-temperatures.

Two hand checks run in `tests/test_comparator_bench.py` on the schematic at tt,
27 C. The hysteresis must lie within 1.0 to 1.3 times the sum of the two switched
feedback currents, which a second deck reads from the devices, because the first
stage's finite gain adds a little to it. The summing node's travel from its settled
level to the replica level after the delay step must take 0.75 to 1.35 times
C dV / I, with I the 100 nA overdrive and C the bench's 1 pF and the comparator's
own input capacitance, which the bench reads from the node's reactance at 10 MHz.
The remaining part of the delay is the first stage's slewing, which the layout keeps
short by placing the loads and the second stage at the ends of the quad's drain
buses.

A mismatch sample ends after its sweeps, because its rows judge the offset alone,
which keeps the 40 samples cheap on the extraction.

