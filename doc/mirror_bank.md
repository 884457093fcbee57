# Mirror banks

A mirror bank copies one reference current into binary-weighted outputs. It is a
unit_array whose groups are a diode-connected reference of 16 units and outputs of 8,
4, 2 and 1 units, each unit a stack of the sizing study's devices
([sizing.md](sizing.md)). Every unit has a cascode of its own, so each cascode carries
one unit of current and every unit sits at the same drain voltage. The reference
current enters at the drain of the reference cascodes, which is also the gate of every
unit, and the cascode gates are held by a bias stack inside the block. The stage-1
PMOS weights and the NMOS input copies of the converter are banks of this kind.

| Block | Unit | Cascode, each unit | Bias stack, from the rail up | Grid |
|---|---|---|---|---|
| mirror_bank_p | 2 pfets in series, W = 8 um, L = 20 um | 1 pfet, W = 20 um, L = 4 um | 4 pfets, W = 8 um, L = 20 um | 8 x 4 units, 10 x 6 with the dummy ring |
| mirror_bank_n | 3 nfets in series, W = 4 um, L = 20 um | 2 nfets in parallel, W = 20 um, L = 2 um | 3 nfets W = 4 um, L = 20 um, then 1 nfet W = 4 um, L = 8 um | 8 x 4 units, 10 x 6 with the dummy ring |

The blocks are built by `spangen.blocks.bank()` from `spangen.primitives.mirror_bank`,
which takes any list of groups, grid, unit, cascode and bias.

## Ports

| Port | Direction | Description |
|---|---|---|
| IREF | in (n), out (p) | reference current, I_ref = 50 uA, into the reference cascodes; also the gate of every unit |
| IBIAS | in (n), out (p) | bias current of one unit (I_ref/16) into the bias stack; also the gate of every cascode |
| OUT8, OUT4, OUT2, OUT1 | out (n), in (p) | cascode drains of the 8, 4, 2 and 1-unit outputs |
| VDD or VSS | supply | the rail: unit sources, dummies, bulk and guard ring |

The nfet bank sinks every current, and the pfet bank sources every current. The bias
current must come from a fixed reference, never from the bank's own reference,
because the input bank's reference is the converter input, which is zero at code 0.

## Cascodes and bias

Each unit's drain is held by its cascode at the bias voltage less one cascode
gate-source voltage. Since every cascode carries the same current, the units of every
group sit at one drain voltage and the outputs copy the reference as the unit pairs
do. The bias stack is one device longer than the unit (the nfet's extra device is
W = 4 um, L = 8 um), so the unit keeps a little more than its saturation voltage at
every corner. The review's cascode of W = 40 um, L = 4 um for eight pfet units (W = 5
um a unit) gave too little margin at ss, 85 C, so the pfet cascode is 20 um / 4 um a
unit.

The benches print the lowest unit drain-source voltage and its spread over the groups
and the output sweep. In the run below it moves by less than 20 mV between the ss, tt
and ff corners, because the bias stack tracks the units, and it rises with
temperature.

| Block | -40 C | 27 C | 85 C | Spread at 27 C | Spread at 85 C |
|---|---|---|---|---|---|
| mirror_bank_p | 0.877 to 0.891 V | 1.030 to 1.047 V | 1.146 to 1.161 V | 3.0 to 3.1 mV | 7.9 to 10.7 mV |
| mirror_bank_n | 0.683 V | 0.841 to 0.844 V | 0.975 to 0.981 V | 1.5 mV | 5.0 to 5.5 mV |

## Layout

The units fill an 8 x 4 grid in common centroid (`spangen.centroid`): every group with
an even count has its centroid on the array centre, and the single unit of OUT1 sits
next to it. A dummy ring surrounds the grid, and tap strips run between every pair of
rows. Above the top dummy row a channel holds one metal2 bus for the unit gates and
one for each group's unit drains, and above the channel a row of cascodes holds one
diffusion strip a group, with the bias stack at its right end. A second tap strip runs
under the cascode row, and the guard ring encloses all of it. The output buses and
IBIAS run above the ring.

Two details keep the layout as accurate as the schematic. Every rail track is 1 um of
metal3 and ends in a 4 um metal3 rail bus under the ring, with the rail's port label
at the middle of the bus. IREF is labelled on its bus where the reference cascodes'
riser meets it, so the reference current does not flow along the part of the bus that
the unit gates tap. Without these, the IR drops of the rail and of the IREF bus set
the extracted bank's weight error well above its schematic's.

The tap strips are li over tap diffusion, with no metal1, and their li runs on to the
guard ring's at both ends. The strips and the ring are contacted by single cuts at
most 20 um apart, and one via stack, on the rail track of the middle column, ties the
ring to the rail. The bias stack's rail strap lands on the ring's right side, so IBIAS
is the only current in the ring. Each long gate has a 2 um poly contact at each end
with a metal1 line along its top. Magic's resistance extraction gives every contact
cut nodes of its own and links the cuts of all the taps through the substrate or well,
and signoff's reduction of that network to the devices' nodes fills it in wherever the
taps form loops with the rail. The
kit's Magic rules for LU.2 and LU.3 measure from the tap contacts, and a cut every
40 um failed them.

The table gives the resistors in the netlists of the pex check of `signoff run
signoff/primitives.toml` as the layout changed, for the whole cell and, in parentheses,
on its rail.

| layout | commit | mirror_bank_n (VSS) | mirror_bank_p (VDD) |
|---|---|---|---|
| contacts along the whole length of every tap and gate | 8679469 | 161,806 | |
| 1 um patches of cuts every 10 um, metal1 on every strip, the ring tied to every rail track at both ends | 8361aac | 23,441 (22,513) | 15,922 (15,377) |
| li strips, single cuts, one tie | 45f9580 | 2,601 (1,673) | 1,768 (1,223) |

With contacts along their whole length, ngspice could not solve the extracted bank in
the time a bench has. Every weight error row of either bank at the typical corner
moved by less than 0.0005 LSB between 8361aac and 54b5458 (`signoff sim
signoff/primitives.toml bank_n bank_p --corner tt`).

The benches also select KLU as ngspice's solver, which solves the
extracted banks much faster than the default solver, and they set the reference and
bias nodes near their operating point before the sweep. A start that needed gmin
stepping could end loosely converged, which at commit 22c20d9 read 0.52 LSB for a
pfet bank that reads 0.003 LSB at that point.

The datasheet pages carry a placement picture drawn from the GDS.

## Performance

Every figure below comes from `signoff run signoff/primitives.toml` at commit 18aa56c,
on the extraction with R and C. The weight error is the largest |I_k - w_k I_ref/16|
over the four outputs and over an output voltage swept from 1.1 to 1.95 V.

| Row | Limit | mirror_bank_p | mirror_bank_n |
|---|---|---|---|
| weight error, nominal, worst of tt, ss, ff at -40, 27, 85 C | 0.1 LSB | 0.0130 LSB (ss, 85 C) | 0.0430 LSB (ss, 85 C) |
| weight error, 3 sigma of 40 samples at tt, 27 C | 0.5 LSB | 0.263 LSB | 0.141 LSB |
| area | | 36,594 um^2 | 39,039 um^2 |

A hand estimate of the mismatch row agrees with it within 30 %: with the unit-pair sigma of 0.20 % (pfet) and 0.19 % (nfet), the
8-unit output's error against 8/16 of the reference has a sigma of 0.14 % x
sqrt(1/8 + 1/16), about 0.08 LSB, and the mean plus three sigma of its magnitude is
2.6 times that, 0.21 LSB for the pfet bank and 0.20 LSB for the nfet bank.
