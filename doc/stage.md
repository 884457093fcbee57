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

Both benches are written by `python -m spangen.adc.benches`, which `tests/test_stage.py`
compares with the committed decks. Each is one transient, started with every
comparator at a large overdrive and every bit at 0.

| Bench | Figure | Definition |
|---|---|---|
| stage | trip_err_lsb | largest distance of the 15 rising trips from k x 16 LSB |
| stage | residue_err_lsb | largest \|I_res - (I_in - selected weights)\| while the input is settled and every bit rests at a rail, for ideal residues from 0.25 to 15.75 LSB |
| stage | res_min_v, res_max_v | lowest and highest RES where the residue is read |
| stage | node_min_v, node_max_v | lowest and highest voltage of S1 to S4 over the whole sweep |
| stage | i_vdd_ua | supply current at 255.5 LSB of input, biases included |
| held | held_trip_lsb | comparator 1's rising trip at the slow rate |
| held | held_rail_v | largest distance of D1 to D4 from their nearest rail at the end of each hold |

The stage bench moves the input at 1 LSB/us between windows, holds it for 30 us at
the middle of each code and just below each window, and ramps it at 0.003 LSB/us
through a window of 0.8 LSB around each trip. The trip is the input at the moment the
tripping bit crosses 1.65 V. The residue is read in the last third of each hold and
along each slow ramp. In a probe deck with the bench's sources, run on the schematic
at tt, 27 C (`signoff sim` on the cells comparator and stage1 at 01e8d78, the deck not
committed), the residue was still 0.09 LSB short 5 us into a hold after a 7.5 LSB
ramp and within 0.001 LSB after 20 us, which sets the hold.

The ramp's lag was measured once on the schematic at tt, 27 C, with `signoff sim` on
the cells comparator and stage1. The bench at 5814f75, with two ramps a window at 0.01
and 0.02 LSB/us, read the first trip at 16.0598 and 16.0860 LSB, so the lag grows by
2.6 LSB for every LSB/us and the trip at zero rate is 16.0335 LSB. The bench at
107e5a9, with one ramp at 0.003 LSB/us, read 16.0423 LSB, 0.009 LSB above it, as a lag proportional to the
rate predicts (0.008 LSB). Every trip then reads 0.036 to 0.042 LSB above k x 16 LSB,
which is half the comparator's hysteresis of about 14 nA, because the trips are
rising.

The held bench finds comparator 1's trip, then holds the input at five points from
-0.2 to +0.2 LSB about 128 LSB, each entered from 8 LSB below and from 8 LSB above.

## Performance

The rows of the stage are the project's own (`signoff/primitives.toml`, with limits
from the converter's DNL room of 0.75 LSB) and stand in `signoff/pending`, because
one extracted run of the stage bench took about 30 minutes while seven runs shared the
8 cores, and over 80 minutes with 15 runs sharing them, against a flow budget of
minutes for the whole stage sign-off. `blocks/stage1/datasheet.md` lists every figure with the run that made
it. In the runs of `make stage-benches` that ended without a failure
(stage bench at tt, ss and ff at 85 C, held bench at eight corner-temperatures):

| Row | Limit | Worst | Where |
|---|---|---|---|
| stage_trip_err | <= 0.25 LSB | 0.0606 LSB | ss, 85 C |
| stage_residue_err | <= 0.1 LSB | 0.0959 LSB | ff, 85 C, at 255.5 LSB |
| stage_node_low | >= 1.1 V | 1.177 V | ff, 85 C |
| stage_node_high | <= 1.95 V | 1.916 V | ss, 85 C |
| stage_supply | <= 361 uA | 338.8 uA | ff, 85 C |
| stage_held_rail | <= 0.3 V | 0.58 mV | ss, 85 C |

The residue row is met with only 0.004 LSB in hand, at full scale (residue 15.5 LSB),
where RES sits lowest. RES stayed between 1.50 and 1.75 V wherever the residue was
read. Comparator 1's rising trip read 128.045 to 128.056 LSB in the held bench.

The runs stamped 0b97703-dirty ran while doc/design_review.rst and the page
generator held uncommitted edits; their decks, configuration and stage were those of
0b97703. The runs at dfabecb used the same stage with the decks of that commit, which
start from a cold operating point and name the configuration by its earlier path,
signoff/stage1.toml.

Open cases:

- The stage bench at tt, -40 C and 27 C, ss, -40 C and ff, -40 C (at dfabecb) ran
  into the bench's 90-minute time-out while up to 15 runs shared the 8 cores, and
  ff, 27 C had not finished.
- At ss, 27 C (at 0b97703) the stage bench found no rising edge in the windows of the
  trips at 192, 208 and 240 LSB, so those three trips lie more than 0.4 LSB from
  k x 16 LSB there, or the stage did not decide. The other twelve trips were found.
  This was not followed up in this issue.
- At ss, 27 C and ff, 85 C the stage bench of dfabecb, which started from a cold
  operating point, logged a model-expression overflow ("out of range for ^") before
  gmin stepping, which voids the run. The benches now start from a node set of the
  nominal solution, and the runs at ss, 27 C and ff, 85 C then passed their operating
  points without the overflow.
- At ss, -40 C the held bench found no rising edge of D1 between 127.6 and 128.4 LSB,
  and D1 stayed low at every hold from 127.8 to 128.2 LSB, also when entered from
  136 LSB, while D2 to D4 rested 44 mV from VDD. Comparator 1's trip there therefore
  lies above 128.2 LSB plus its hysteresis, or the stage stopped deciding. This was
  not followed up in this issue.

The layout covers 346,188 um^2 with its routing channel (lvs at dfabecb), which is
beyond the area stretch row on its own. The trunk channel on the left takes about
110 um of the 735 um width.
