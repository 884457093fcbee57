# Sizing

Every current array in spangen is built from one unit, a series stack of identical
thick-oxide devices on a common gate. A stage-1 unit carries I_ref/16 = 3.125 uA and a
stage-2 unit carries I_ref/256 = 195.3 nA. The unit sets the matching, the area, the
headroom and the speed of every block after it, so it is chosen once, by one study,
before the mirror banks are drawn.

Every figure on this page comes from one run of `make sizing` at commit 675e199. The
run writes its full record to [sizing/results.md](sizing/results.md) (generated, with
the command and commit in its first lines), the yield plot to
[sizing/yield.png](sizing/yield.png) and the chosen units to
[sizing/chosen.json](sizing/chosen.json). `spangen.blocks` takes the stage-1 units from
there, and a test fails if the two differ.

## Chosen units

| Part | Unit | Devices | Pair sigma at -40 C | Pair sigma at 27 C | Array |
|---|---|---|---|---|---|
| stage 1, NMOS (input diode and copies) | ns3_w4_l20 | 3 in series, W = 4 um, L = 20 um | 0.1993 % | 0.1643 % | 54,781 um^2 |
| stage 1, PMOS (reference, weights, keep-alive) | ps2_w8_l20 | 2 in series, W = 8 um, L = 20 um | 0.2556 % | 0.2191 % | 56,127 um^2 |
| stage 2, NMOS (conversion diode and weights) | ns1_w2_l20 | 1, W = 2 um, L = 20 um | 2.017 % | 1.646 % | 9,886 um^2 |
| stage 2, PMOS (residue diode and copies) | ps1_w2_l20 | 1, W = 2 um, L = 20 um | 1.747 % | 1.517 % | 10,836 um^2 |

The array area is the area inside the guard ring of one near-square unit_array holding
every unit of that part with its dummy ring: 96 NMOS and 87 PMOS units in stage 1, 65
NMOS and 80 PMOS units in stage 2. Stage 1 alone takes 110,908 um^2 and both stages
131,631 um^2, so the area stretch row (adc8.area_um2 below 100,000 um^2) is out of reach
with these units before any cascode, switch, comparator or wiring is placed. The
matching rows, which gate sign-off, come first.

The stage-1 units meet the two further constraints of the study as follows.

| Unit | Settling to 1.25 LSB, ss -40 C | Settling, tt 27 C | Worst window error | Worst band edge |
|---|---|---|---|---|
| ns3_w4_l20 | 6.90 us | 8.48 us | 0.0883 LSB (ss, 85 C) | 1.100 V (ss, 85 C) |
| ps2_w8_l20 | not a constraint | not a constraint | 0.0944 LSB (ss, 85 C) | 1.950 V (ss, 85 C) |

The window error and headroom at each of the six corner-temperatures are listed in
the results under "Window and headroom of the chosen stage-1 units". Headroom there is
how far the edge of the band of 0.1 LSB around the ideal current lies outside the
window at the best bias. It is +0.100 to +0.200 V for the NMOS unit and +0.125 to
+0.275 V for the PMOS unit up to 27 C, +0.025 V for both at ff, 85 C, and 0.000 V for
both at ss, 85 C. The NMOS unit needs a gate voltage of 1.72 to 1.98 V (ff, -40 C to
ss, 85 C), which leaves at least 1.32 V for the source that feeds the input diode.

Note that both units hold the window with little to spare at ss, 85 C: the NMOS unit
is 0.012 LSB inside the limit and the PMOS unit 0.006 LSB, each with an ideal, best-set
cascode bias of the review's size. The mirror bank draws its own bias and sizes its
own cascodes, and it has to stay close to that best case at every corner. No other
NMOS unit of the grid meets every constraint. The next PMOS unit that does is
ps2_w16_l20 (0.0057 LSB, 100,513 um^2).

With the new NMOS unit, `signoff run signoff/primitives.toml` gives n_ratio_sigma =
0.1909 % at the typical corner (limit 0.30 %), and LVS matches all 36 devices of
unit_pair_n.

## Supply-power measure

The 12-bit cascade paper (*A Low Power Current-Mode 12-bit ADC using 4-bit ADC in
cascade structure*, section III, eq. 14 to 17) rates a current-mode converter by
SP_max, its worst supply power in units of VDD·I_ref. `spangen.sizing.spmax` gives
the following.

| Converter | SP_max |
|---|---|
| 12-bit cascade of three 4-bit stages, with resetting (eq. 16) | 4.33 |
| 12-bit chain without resetting (eq. 17) | 11.00 |
| 8-bit cascade of two 4-bit stages (this converter) | 4.254 |

At I_ref = 50 uA the 8-bit figure is 213 uA. The converter's own supply estimate is
higher (about 368 uA), because its weights are steered rather than switched off and
it also counts the comparators, the clamps, the keep-alive and the bias.

## Matching budget

The behavioural converter `spangen.linearity.loop` is built from unit currents. Each
unit of the stage-1 reference, weights, conversion unit, input diode and copies is its
own draw with a relative sigma sigma1. Each unit of the stage-2 diodes, weights and
copies is a draw with sigma2. The eight comparator offsets are drawn with a sigma of
16.7 nA (50 nA at 3 sigma, the cmp_offset limit), and the keep-alive returned at each
copy node is a stage-1 unit draw. The residue is clipped at 0 and at I_ref/16, as in
the circuit. The loop finds the 255 transitions by bisection, and
`spangen.linearity.transitions` gives DNL and INL from them. A converter passes when
|DNL| <= 0.75 LSB and |INL| <= 1.0 LSB.

![Model yield against the stage-1 unit sigma, one curve for each stage-2 sigma](sizing/yield.png)

Each point is 4000 converters from seed 1. A budget point counts only when the
one-sided 90 % lower bound of its yield is at least 0.97, so that 36 of 40 samples
pass with margin. The stage-2 sigma matters more than its small currents suggest,
because the stage-2 copies and the conversion unit set the gain of the low nibble, and
a gain error of the low nibble shows at every one of the 15 major carries of stage 2.

The budget is the point that meets the yield goal with the least area of all four
units: sigma1 = 0.1875 % and sigma2 = 1.5 %, with a model yield of 0.9792 (lower bound
0.9764). As pair sigmas at -40 C these are 0.265 % and 2.12 %. The looser stage-1
budget of 0.2 % would need a stage-2 sigma of 1.25 % and stage-2 units with two
devices in series, which costs 19,000 um^2 more.

## Unit-pair Monte Carlo

`spangen.sizing.unit_pair` writes, for each candidate unit, a cell of 40 unit pairs and
a deck that holds every output drain at its input diode's voltage, and runs it with
`signoff sim CONFIG pairs --schematic --samples 16 --at temp=-40,27`. signoff loads the
models exactly as it does for sign-off, with mismatch on, one thread a run and one
folder a run. Every pair instance is its own draw, so each candidate gets 640 pairs at
each temperature. The study never reads a quoted mismatch figure. A unit meets a
budget when the one-sided 90 % upper bound of its pair sigma at the worse temperature,
which is always -40 C, is at most sqrt(2) times the unit budget.

The stage-1 grid is 1 to 4 devices in series at L = 20 um, with W = 2, 4 and 8 um
(nfet) and 4, 8 and 16 um (pfet). The stage-2 grid runs at 195.3 nA over single devices
of W = 1 to 8 um and L = 10 or 20 um, and two-device stacks. The results show the
following.

- At a fixed current the pair sigma hardly depends on W and falls as one over the
  number of devices in series, as expected in strong inversion. Only depth and length
  buy matching.
- The sigma at -40 C is 16 to 22 % above its 27 C value in every stage-1 candidate.
- Even at 195.3 nA the long stage-2 devices stay close to strong inversion, so
  doubling L from 10 to 20 um halves the sigma while doubling W changes little.

The run made 1386 ngspice runs, under its cap of 2000.

## Candidates

The tables are copied from the run record ([sizing/results.md](sizing/results.md),
`make sizing` at 675e199), and `tests/test_sizing.py` checks that every row still
matches it. Pair sigmas are at tt. Bound is the 90 % upper bound of the sigma at
-40 C. Misses are judged at the chosen budget (0.1875 % for stage 1, 1.5 % for stage
2). Settling is measured for the NMOS input path only. The window columns give the
worst of the six corner-temperatures.

| Unit | Stack | W (um) | L (um) | Pair sigma -40 C (%) | Pair sigma 27 C (%) | Bound (%) | Settling, ss -40 C / tt 27 C (us) | Window error, worst (LSB) | Window edge, worst (V) | Stage-1 array (um^2) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ns1_w2_l20 | 1 | 2 | 20 | 0.5329 | 0.4400 | 0.5520 | 0.90 / 1.10 | 0.0347 (ss 85 C) | 1.025 low (ss 85 C) | 12,849 | matching |
| ns1_w4_l20 | 1 | 4 | 20 | 0.5460 | 0.4482 | 0.5656 | 1.46 / 1.81 | 0.0061 (ss 85 C) | 0.900 low (ss 85 C) | 19,111 | matching |
| ns1_w8_l20 | 1 | 8 | 20 | 0.5437 | 0.4456 | 0.5632 | 2.63 / 3.27 | 0.0026 (ff 85 C) | 0.875 low (ss 85 C) | 31,634 | matching |
| ns2_w2_l20 | 2 | 2 | 20 | 0.2777 | 0.2299 | 0.2877 | 2.49 / 3.02 | 0.1515 (ss 85 C) | 1.250 low (ss 85 C) | 24,841 | matching, window |
| ns2_w4_l20 | 2 | 4 | 20 | 0.2794 | 0.2301 | 0.2894 | 3.92 / 4.83 | 0.0252 (ss 85 C) | 1.000 low (ss 85 C) | 36,946 | matching |
| ns2_w8_l20 | 2 | 8 | 20 | 0.2768 | 0.2277 | 0.2867 | 6.77 / 8.40 | 0.0032 (ss 85 C) | 0.850 low (ss 85 C) | 61,156 | matching |
| ns3_w2_l20 | 3 | 2 | 20 | 0.2000 | 0.1656 | 0.2071 | 4.47 / 5.42 | 0.2271 (ss 85 C) | 1.525 low (ss 85 C) | 36,832 | window |
| ns3_w4_l20 | 3 | 4 | 20 | 0.1993 | 0.1643 | 0.2065 | 6.90 / 8.48 | 0.0883 (ss 85 C) | 1.100 low (ss 85 C) | 54,781 | none |
| ns3_w8_l20 | 3 | 8 | 20 | 0.1967 | 0.1621 | 0.2037 | 11.56 / 14.32 | 0.0068 (ss 85 C) | 0.925 low (ss 85 C) | 90,678 | settling |
| ns4_w2_l20 | 4 | 2 | 20 | 0.1564 | 0.1294 | 0.1620 | 6.79 / 8.22 | 0.3212 (ss 85 C) | 1.525 low (ss 85 C) | 48,823 | window |
| ns4_w4_l20 | 4 | 4 | 20 | 0.1552 | 0.1280 | 0.1608 | 10.31 / 12.65 | 0.1447 (ss 85 C) | 1.225 low (ss 85 C) | 72,616 | settling, window |
| ns4_w8_l20 | 4 | 8 | 20 | 0.1529 | 0.1261 | 0.1584 | 16.90 / 20.89 | 0.0152 (ss 85 C) | 0.975 low (ss 85 C) | 120,200 | settling |
| ps1_w4_l20 | 1 | 4 | 20 | 0.4459 | 0.3810 | 0.4619 | n/a | 0.1242 (ss 85 C) | 1.925 high (ss 85 C) | 17,553 | matching, window |
| ps1_w8_l20 | 1 | 8 | 20 | 0.4521 | 0.3881 | 0.4683 | n/a | 0.0092 (ss 85 C) | 2.175 high (ss 85 C) | 29,033 | matching |
| ps1_w16_l20 | 1 | 16 | 20 | 0.4526 | 0.3920 | 0.4688 | n/a | 0.0069 (ff 85 C) | 2.250 high (ss 85 C) | 51,992 | matching |
| ps2_w4_l20 | 2 | 4 | 20 | 0.2550 | 0.2175 | 0.2641 | n/a | 0.5958 (ss 85 C) | 1.525 high (ss 27 C) | 33,935 | window |
| ps2_w8_l20 | 2 | 8 | 20 | 0.2556 | 0.2191 | 0.2647 | n/a | 0.0944 (ss 85 C) | 1.950 high (ss 85 C) | 56,127 | none |
| ps2_w16_l20 | 2 | 16 | 20 | 0.2538 | 0.2186 | 0.2629 | n/a | 0.0057 (ss 85 C) | 2.225 high (ss 85 C) | 100,513 | none |
| ps3_w4_l20 | 3 | 4 | 20 | 0.1748 | 0.1488 | 0.1811 | n/a | 0.9220 (ss 85 C) | 1.525 high (ss -40 C) | 50,316 | window |
| ps3_w8_l20 | 3 | 8 | 20 | 0.1746 | 0.1495 | 0.1808 | n/a | 0.3897 (ss 85 C) | 1.525 high (ss 85 C) | 83,222 | window |
| ps3_w16_l20 | 3 | 16 | 20 | 0.1728 | 0.1485 | 0.1790 | n/a | 0.0164 (ss 85 C) | 2.100 high (ss 85 C) | 149,034 | none |
| ps4_w4_l20 | 4 | 4 | 20 | 0.1294 | 0.1100 | 0.1340 | n/a | 1.2916 (ss 85 C) | 1.525 high (ss -40 C) | 66,697 | window |
| ps4_w8_l20 | 4 | 8 | 20 | 0.1291 | 0.1104 | 0.1337 | n/a | 0.5793 (ss 85 C) | 1.525 high (ss 27 C) | 110,316 | window |
| ps4_w16_l20 | 4 | 16 | 20 | 0.1277 | 0.1096 | 0.1323 | n/a | 0.0601 (ss 85 C) | 1.975 high (ss 85 C) | 197,554 | none |

| Unit | Stack | W (um) | L (um) | Pair sigma -40 C (%) | Pair sigma 27 C (%) | Bound (%) | Stage-2 array (um^2) | Misses |
|---|---|---|---|---|---|---|---|---|
| ns1_w1_l10 | 1 | 1 | 10 | 3.8348 | 3.1640 | 3.9723 | 4,049 | matching |
| ns1_w2_l10 | 1 | 2 | 10 | 3.7849 | 3.0612 | 3.9206 | 5,342 | matching |
| ns1_w2_l20 | 1 | 2 | 20 | 2.0167 | 1.6455 | 2.0890 | 9,886 | none |
| ns1_w4_l20 | 1 | 4 | 20 | 1.9441 | 1.5692 | 2.0138 | 14,673 | none |
| ns1_w8_l20 | 1 | 8 | 20 | 1.7066 | 1.3648 | 1.7678 | 24,246 | none |
| ns2_w2_l20 | 2 | 2 | 20 | 1.0270 | 0.8437 | 1.0639 | 19,106 | none |
| ns2_w4_l20 | 2 | 4 | 20 | 1.0044 | 0.8182 | 1.0405 | 28,356 | none |
| ps1_w1_l10 | 1 | 1 | 10 | 3.5279 | 3.0304 | 3.6544 | 4,433 | matching |
| ps1_w2_l10 | 1 | 2 | 10 | 3.4670 | 3.0440 | 3.5913 | 5,856 | matching |
| ps1_w2_l20 | 1 | 2 | 20 | 1.7472 | 1.5171 | 1.8098 | 10,836 | none |
| ps1_w4_l20 | 1 | 4 | 20 | 1.7623 | 1.5577 | 1.8254 | 16,101 | none |
| ps1_w8_l20 | 1 | 8 | 20 | 1.7046 | 1.5045 | 1.7657 | 26,632 | none |
| ps2_w2_l20 | 2 | 2 | 20 | 0.9832 | 0.8458 | 1.0185 | 20,942 | none |
| ps2_w4_l20 | 2 | 4 | 20 | 0.9860 | 0.8626 | 1.0213 | 31,118 | none |

## Settling and window

Two benches in `spangen.sizing.constraints` run every stage-1 candidate at nominal
devices.

The settling bench holds the NMOS input diode of 16 units with its five copies of 16
units, and a quarter-unit keep-alive (I_ref/64) flows into the diode. The input steps
from 0 to 1.5 LSB, and the bench measures when copy 1, less the keep-alive, passes
1.25 LSB. The limit is 10 us at ss, -40 C and tt, 27 C. The settling time grows with
the gate area on the diode node, so stacks of three with W = 8 um and of four with
W = 4 um or more fail.

The window bench feeds 50 uA into a 16-unit reference and takes an 8-unit output. Both
sit under cascodes of the size the design review found (W = 80 um, L = 2 um for NMOS
and W = 40 um, L = 4 um for PMOS), the reference with two of them so that every unit
runs at the same drain voltage. The unit gates are taken from the top of the reference
cascodes. One nested DC sweep steps the output voltage from 0.5 to 2.8 V inside a
sweep of the cascode bias. At the best bias the output must stay within 0.1 LSB of its
ideal current (8 x I_ref/16 = 25 uA) over the window of 1.1 to 1.95 V, at ss and ff at
-40, 27 and 85 C. This is the figure that the mirror bank's weight-error row judges,
so a fixed error counts as well as the slope over the window. An earlier run of the
study (at da98126) judged the output against its own current at 1.525 V. It accepted
the three-device NMOS stack of W = 2 um at 0.098 LSB, which reads 0.227 LSB against
the ideal current in this run.

The narrow and the deep units fail the window at 85 C, because their larger gate
voltage leaves too little room for the unit and its cascode. Among the NMOS units
these are the stacks of W = 2 um with two or more devices and the four-device stack
of W = 4 um. Among the PMOS units, every unit of W = 4 um and the stacks of three or
four devices at W = 8 um fail.

## Hand check

The Monte Carlo sigma is compared with sqrt(2)·(gm/Id)·A_VT/sqrt(W·L·n) at two units,
with gm/Id taken from a nominal three-point sweep of the same pair at tt, 27 C and
A_VT read from the PDK's `models_global.spice`.

| Unit | gm/Id | A_VT | Hand sigma | Monte Carlo sigma | Ratio |
|---|---|---|---|---|---|
| ns2_w4_l20 | 2.321 /V | 8.2 mV·um | 0.2128 % | 0.2301 % | 1.08 |
| ps2_w8_l20 | 1.815 /V | 12 mV·um | 0.1722 % | 0.2191 % | 1.27 |

Both agree well inside a factor of 2. The pfet reads 27 % above its hand value. The
study did not find the cause, which is not needed for the choice, because the choice
uses the Monte Carlo figure only.

## What the study leaves out

- Mixed corners (sf, fs) and extracted wiring were not run. The corner crossings come
  later for every block.
- The stage-2 units were sized for matching only. Their headroom and the residue
  node's headroom are shown when stage 2 is built.
- The window bench uses an ideal cascode bias. The mirror banks draw their own.
- The model treats every unit as an independent draw and has no gradient or
  systematic error. The nominal errors that the mirror banks and the comparator leave
  take their own share of the DNL room.

## Running the study

Run `make sizing` from the project's root. It installs the package, prints SP_max and
runs `python -m spangen.sizing.unit_pair`, which writes `doc/sizing/` and keeps every
run folder under `build/sizing/` and `build/signoff/sizing_*`. On 8 cores it takes
about 26 minutes (the run at 675e199). It is not part of CI. The run count is checked against the cap of
2000 before anything starts, and a run that fails, prints less than its figures or
leaves fewer folders than asked for stops the study.
