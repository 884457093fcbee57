# Converter stage

A stage decides four bits of the converter and hands the rest of its input on as a
residue. It follows the 12-bit cascade paper, section III.2 and Fig. 7: the input
current is held in a diode, copied to four summing nodes and a residue node, and only
the references switch. Comparator k compares its copy of I_in with its own weight
plus the weights of the bits already decided (eq. 13), and the residue node receives
the copy less the weights of every set bit.

`spangen.adc.stage.Stage` builds a stage of either polarity. In stage 1 (block
`stage1`) the input diode and its copies are nfets that sink at the nodes, and the
reference and weights are pfets that source into them. Stage 2 is the mirror image,
with pfet copies of the residue and nfet weights, and has no residue of its own.

## Operation

The input current and a keep-alive of one unit (I_ref/16) flow into the nfet input
diode of 16 units. Each of the five copies (four summing nodes and the residue node)
has 16 units and sinks I_in plus the keep-alive. At every copy node one pfet unit of
the weight array returns the keep-alive, so the node sees I_in alone, and the input
diode never starts from zero current.

| Node | Fixed weight | Weights switched by |
|---|---|---|
| S1 | 8 units | none |
| S2 | 4 units | D1 (8) |
| S3 | 2 units | D1 (8), D2 (4) |
| S4 | 1 unit | D1 (8), D2 (4), D3 (2) |
| RES | none | D1 (8), D2 (4), D3 (2), D4 (1) |

Every node's fixed group also holds its return unit, so group s1 has 9 units. The
weights are steered rather than starved. A switched weight flows through a pair of
pfet switches (W = 4 um, L = 0.5 um) either into its node, while its bit is set, or
into the dump node. The dump node is held by one diode-connected nfet (W = 40 um,
L = 1 um) at about 0.9 V, and the dump switch then sits in saturation with its source
near where the node switch holds it, so every weight and its cascode stay in
saturation at every code. A stack of two W = 20 um diodes held the dump node at 2.3 V
with 17 units steered out, where the dumped weights left saturation, and the residue
weight steered in at the major carry then drifted by 0.6 LSB over 100 us. The bit of a stage-1 comparator is its OUTB, because a sinking copy pulls OUT
low once the input exceeds the weights.

The residue node RES carries the copy less the selected weights, which must be
sourced by stage 2. The residue sits close to where a cascoded pfet weight leaves
saturation if stage 2 receives it with a plain pfet diode, because the node then sits
one VSG below VDD. The benches therefore receive RES with a common-gate nfet, whose
gate bias holds RES near the summing nodes, and pass the residue on to a diode of 16
stage-2 units that the stage-2 copies mirror. That is the input that stage 2 is to
present.

The bits are not valid right after power-up. The supply ramp pulls the summing nodes
and the comparators' clamp gates (vgn, vgp) high, and only the small standing current
of each replica stack brings the clamp gates back, so the summing nodes need some tens
of microseconds to return to their balance level. You must let the stage settle for
that long before the first conversion, because until then it can give a wrong code.

## Ports

| Port | Direction | Description |
|---|---|---|
| IIN | in | input current into the nfet input diode |
| IREF | in | reference current I_ref (50 uA), drawn out of the pfet reference diode |
| IBN | in | one unit (I_ref/16) into the nfet cascode bias |
| IBP | in | one unit drawn out of the pfet cascode bias |
| IB1 to IB4 | in | one stage-2 unit (I_ref/256) into each comparator's bias |
| RES | out | residue, I_in less the weights of the set bits, to be sourced by stage 2 |
| D1 to D4 | out | bits, D1 the most significant |
| VDD | supply | 3.3 V |
| VSS | supply | ground |

The bias currents must come from the converter's fixed reference, never from IREF or
IIN. The supply current counts them, because the benches feed them from VDD.

## Layout

The layout is drawn by `spangen/adc/stage_layout.py` as a cell of five kinds of
subcells. The nfet array (`stage1_copies`, 96 units of three W = 4 um, L = 20 um
devices on a 12 x 8 grid) lies at the bottom, the four comparators and the steering
cell (`stage1_steering`) in a row above it, and the pfet array (`stage1_weights`, 86
units of two W = 8 um, L = 20 um devices on an 8 x 11 grid with two inner dummies) on
top. Each array is one `mirror_bank` in common centroid with one dummy ring and one
guard ring, a cascode row and its own cascode bias, in the layout style of the banks.
The steering cell holds the switch pairs in an nwell and the dump holder in a p+ ring,
and every net leaves it on a metal3 spine.

The cells use metal1 to metal3. The stage joins them above the cells: each pin gets a
metal4 stub along x to its net's metal5 trunk, and the trunks run along y to the left
of the cells. The bus ends of the arrays, the comparators' spines and the steering
spines are the pins. Metal4 straps with a via every 20 um feed the rail buses of both
arrays.

`make layoutcheck` checks both arrays inside the stage's GDS. The placement and the
layout check's pictures are in `blocks/stage1/`.

## Benches

The benches solve stage 1 in warm states. A state is one operating point of the stage:
an input level, perhaps a servo on one comparator, and perhaps bench sources that hold
summing nodes. Each state starts Newton from a node set of its own state, so it
converges in 8 to 20 iterations instead of the hundreds to thousands that an operating
point needs from a node set of another bit state. One run loads the extracted stage
once and moves from state to state with `alterparam` and `reset`, which keeps the run's
mismatch sample.

| Bench | Where | States | Figures |
|---|---|---|---|
| window | `signoff/primitives.toml`, in CI | start (0.5 LSB) and full (255.5 LSB) | node_min_v, node_max_v, i_vdd_ua, and residue_err_lsb at both ends |
| stage | `blocks/stage1/benches.toml`, outside CI | start, the 15 servo states, full | trip_err_lsb, residue_err_lsb, node_min_v, node_max_v, i_vdd_ua |
| measure | `blocks/stage1/benches.toml`, outside CI | those of stage, each servo state followed by its held state, and four weight states | the figures of stage, predict_err_lsb and the switched weights |
| held | `blocks/stage1/benches.toml`, outside CI | the servo state at 128 LSB, and the settled states at 127.5 and 143.5 LSB from which ten transients start | held_trip_lsb, held_rail_v |

### Servo states

The rising trip at transition k (k x 16 LSB) is read with the input servoed on the
tripping comparator's OUT, D_jB. A behavioural source sets the input to k x 16 LSB plus
0.5 LSB for every volt that OUT lies above 2.5 V, clamped to 2 LSB either side. At the
solution OUT sits at 2.5 V, where the bit still rests within a few millivolts of 0 V
and the comparator's hysteresis current is in its rising state, so the servo point is
the rising trip itself rather than the middle of the hysteresis band. In a probe deck
on the extracted stage at tt, 27 C (at 9296c61, the deck not committed), the trip at
128 LSB read 128.0355 LSB with OUT held at 2.5 V, 128.0355 at 2.3 V and 128.0360 at
2.8 V. A servo that runs into its clamp, an OUT that rests at a rail, or bits that do
not show the code below the transition make the trip read 255 LSB, which fails the
row.

The tripping comparator's first inverter conducts about 58 uA while OUT sits at 2.5 V,
as it does while a slow ramp carries the comparator through its trip, and this shows
in the supply current. In the measure run at tt, 27 C (070f5f1) the servo state at
128 LSB draws 371.3 uA and the held state of the same code 313.5 uA.

### Held states and the measurement state

A held state holds the tripping node of transition k with a bench current source that
keeps it 50 mV above its replica node, which puts its bit firmly at 0, and reads the
current that the stage draws from the node at k x 16 LSB. The other nodes are free, so
their clamps carry their imbalances in the rails as they do at the trip. Each
comparator's trip balance is fitted at its transition with no bit above it set (16,
32, 64 and 128 LSB), and the other 11 trips are predicted from their held balances. The
four weight states hold every node with no bit and with one bit at a time set at
128 LSB, and read each switched weight as a difference of node currents.

### Residue, window and supply

The residue error is read in every free state whose bits all rest at a rail: at
0.5 LSB, at the top of each code in the servo states (residue 16.0 LSB) and at full
scale (residue 15.5 LSB), where RES sits lowest. The summing nodes are read free in the
same states, two in bench window and 17 in bench stage. A node is most imbalanced at the ends of the input range, where S1
carries 25 uA, and the servo and settled states lie between them. The supply current
is read at full scale, every bias fed from VDD.

### Node sets

`make nodesets` runs `python -m spangen.adc.states --schematic` and then `python -m
spangen.adc.benches`, which writes the three decks. The generator works on the
schematic at tt through `signoff sim`, first at 27 C and then at -40 and 85 C. At each
temperature one transient ramps the input through the 15 transitions at 0.01 LSB/us
and samples every key node where each OUT falls through 3.0 V, a little ahead of the
servo point, and where each code has settled 0.5 LSB below its transition. A second
transient holds every node and swings one hold at a time for the weight states. Every
state is then solved once from its sample, and its solution is its node set. At -40
and 85 C a servo state starts that solve from its 27 C solution moved by the shift of
the settled state below its transition, because at -40 C the comparator's flip is so
fast that a sample lands inside its edge, and a servo state solved from such a sample
took about 15,000 iterations and ended on its clamp. The key nodes are the stage's
ports, its named inner nets and the nets of its four comparators, 114 in all. Nets
inside one unit's stack and the divider taps carry layout names after extraction, so
Newton is left to find them.

A deck reads `$temp` and interpolates each node set between the tables at -40, 27 and
85 C. At ss and ff every node of the first state still moves by some tens of
millivolts, so the first state is solved, the shift of each key node from its node set
is kept in the const plot, and every later node set is its table value plus that
shift. With the 27 C table alone, the servo states at -40 C took 600 to 12,000
iterations and the first state logged a model-expression overflow, which voids a run.

The table `blocks/stage1/nodesets.txt` is committed with the decks. It must be
generated again (`make nodesets`) whenever the stage's netlist changes, and
`tests/test_stage.py` fails when the committed decks differ from what the table gives.

### Held-input case

Each hold starts from the settled state at 127.5 LSB (code 7) or at 143.5 LSB
(code 8), solved warm, and moves the input in 1 us to 127.8 to 128.2 LSB, where it
stays for 40 us. The bits are read 0.5 us before the end. A hold that does not cross
a trip costs about 60 to 80 time points, and one that flips comparator 1 and then the
lower bits costs about 550.

### A spurious branch of the resistor model

The comparator's replica divider uses the PDK's res_xhigh_po_0p35, whose body is a
behavioural resistor whose resistance falls to zero at about 444 V across a
43.75 um segment and turns negative beyond. In a long transient, one large Newton step
at a comparator flip can land on a branch where one divider segment holds about
1,500 V and drives the rest. The divider's tap then sits above VDD, the clamps stop
holding their node, the supply current reverses, and the state persists. This is what
failed the slow-ramp benches of the earlier plan at ss, 27 C (from the trip at 32 LSB
on) and at tt, 27 C (from the trip at 224 LSB on), in `signoff sim
blocks/stage1/benches.toml stage` at 9296c61. In probe decks on the same extraction
(not committed), the same transients decided correctly with a maximum step of 0.2 us,
with gear integration, or with the resistor's voltage term clamped to 10 V, and
operating points at the same input found both the stuck and the normal solution, so
it is a property of the model and not of the circuit. The held bench of 9296c61, whose
failure at ss, -40 C stood open, passed at ss, -40 C when run again at 9296c61 (D1 rose
at 128.054 LSB, bits within 0.58 mV of a rail). Every
bench here prints each comparator's tap and clamp gates and the supply current in every
state and hold, and `spangen.adc.stagepost` refuses a run in which a node lies more
than 0.3 V outside the rails or the supply current flows into VDD.

## Performance

The rows of the stage are the project's own (`signoff/primitives.toml`), with limits
from the converter's DNL room of 0.75 LSB. Bench window runs in the CI sign-off, about
8 s a run. Bench stage took 47 to 61 s a run in `.ci/run` on 2 cores at 6197f23, about
4 wall-minutes for its nine runs against the 3 that the stage rows may add to CI, so
it runs outside CI with measure and held, and the trip row stands in
`signoff/pending`. The figures below are from `make stage-benches` at 070f5f1
(`signoff sim blocks/stage1/benches.toml measure|held --corner C --at temp=T`), whose
bench measure solves every state of benches window and stage and prints the same
figures, and `blocks/stage1/datasheet.md` lists every run. The summing nodes reach
their extremes at both ends of the input range in every run, so bench window reads the
same window as the 17 states.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| stage_trip_err | <= 0.25 LSB | 0.0769 LSB | ss, -40 C, 240 LSB | met at nine corner-temperatures, outside CI, in `signoff/pending` |
| stage_node_low | >= 1.1 V | 1.243 V | ss, 85 C | met |
| stage_node_high | <= 1.95 V | 1.820 V | ss, 85 C | met |
| stage_supply | <= 361 uA | 339.6 uA | ff, -40 C | met |
| stage_residue_err | <= 0.1 LSB | 0.1585 LSB | ss, -40 C, 255.5 LSB | met at 85 C only, in `signoff/pending` |
| stage_predict_err | <= 0.1 LSB | 0.2575 LSB | ff, -40 C, 224 LSB | met at ss, 85 C only, in `signoff/pending` |
| stage_held_rail | <= 0.3 V | 0.581 mV | ss, 85 C | met at nine corner-temperatures, outside CI, in `signoff/pending` |

| Corner | trip_err_lsb | residue_err_lsb | node_min_v | node_max_v | i_vdd_ua | predict_err_lsb |
|---|---:|---:|---:|---:|---:|---:|
| tt, -40 C | 0.0721 | 0.1546 | 1.347 | 1.743 | 339.3 | 0.2432 |
| tt, 27 C | 0.0623 | 0.1188 | 1.292 | 1.782 | 338.9 | 0.1463 |
| tt, 85 C | 0.0559 | 0.0946 | 1.246 | 1.817 | 338.7 | 0.1056 |
| ss, -40 C | 0.0769 | 0.1585 | 1.346 | 1.746 | 339.0 | 0.2313 |
| ss, 27 C | 0.0610 | 0.1203 | 1.290 | 1.785 | 338.7 | 0.1375 |
| ss, 85 C | 0.0551 | 0.0923 | 1.243 | 1.820 | 338.5 | 0.0985 |
| ff, -40 C | 0.0742 | 0.1506 | 1.348 | 1.741 | 339.6 | 0.2575 |
| ff, 27 C | 0.0637 | 0.1172 | 1.294 | 1.778 | 339.1 | 0.1569 |
| ff, 85 C | 0.0566 | 0.0957 | 1.249 | 1.813 | 338.8 | 0.1143 |

Every state of these runs converged in 8 to 19 Newton iterations, and no run logged an
error.

### The servo against the slow ramp

At tt, 27 C the slow-ramp bench of 9296c61 (0.003 LSB/us through each window, run again
at 9296c61 in this work) read 13 of the 15 trips before its spurious branch, and they
lie within 0.014 LSB of the servo trips (-0.009 to +0.014 LSB), which includes the
ramp's lag of about 0.008 LSB. The ramp reads comparator 4's trips 0.001 to 0.009 LSB
below the servo and the others 0.005 to 0.014 LSB above it.

### The residue at full scale

The residue error grows with the input and is largest at full scale at every
corner-temperature: at tt, 27 C it reads -0.011 LSB at the top of code 0, +0.016 to
+0.055 LSB at the tops of codes 11 to 14 and +0.119 LSB at 255.5 LSB. The residue
weights themselves, read in the weight states at 128 LSB with RES held, lie within
0.004 LSB of 128, 64 and 32 LSB, so the error does not come from the switched residue
weights. It grows as the stage's own currents grow, which points at the copy path or at
the rails, where the clamps of S1 to S4 draw up to 46.9 uA from VDD at full scale. The
row is met at 85 C and missed at 27 and -40 C. The cause is not yet found, and a
design change of the stage is needed to meet it.

### Prediction from the held states

The held states predict comparator 4's seven compared trips within 0.009 LSB at
tt, 27 C, but miss comparator 3's trips at 160 and 224 LSB by 0.118 and 0.147 LSB and
comparator 2's trip at 192 LSB by 0.057 LSB. The servo states show why: the voltage at
which a comparator trips moves with the stage's state. At tt, 27 C, S3 trips at
1.5552 V at 32 LSB, 1.5560 V at 96 LSB, 1.5588 V at 160 LSB and 1.5597 V at 224 LSB,
and S2 at 1.5541 V at 64 LSB and 1.5524 V at 192 LSB, while S4 trips at 1.5549 to
1.5552 V at every one of its eight transitions. Through the clamps' conductance at
balance, a shift of 4.5 mV is about 0.12 LSB of trip current, which no single fitted
trip balance a comparator can absorb. The shift grows with the input current, which
suggests that the comparators of S2 and S3 share rail resistance with the copies'
currents. Three forms of the measurement state were tried at tt, 27 C:

| Measurement state | predict_err_lsb |
|---|---:|
| every node held with no bit set at each trip current, and each switched weight read at 128 LSB | 0.147 |
| every node held with the bits of the code below each transition | 0.146 |
| only the tripping node held, the others free (the bench as committed) | 0.146 |

The converter's linearity bench relies on fitted comparator offsets, so this must be
mended in the stage (the comparators' rails) or read at transistor level in the bit
state of each transition before carry_agreement can be met.

### Cost

On a machine shared with other runs, a measure run of 36 states took 128 to 146 s of
wall time, about 19 to 22 s of it in the operating points, and a held run took about
210 s. Bench stage solves 17 of those states. `doc/simulation_cost.md` gives the cost
of each part.

The layout covers 346,188 um^2 with its routing channel (lvs at dfabecb), which is
beyond the area stretch row on its own. The trunk channel on the left takes about
110 um of the 735 um width.
