# Simulation cost

The converter's rows are simulated on its extracted netlist: 369 linearity runs, 9
codes runs and 9 speed runs at tt, ss and ff and three temperatures. The plan budgets
6 s of one core for a linearity run, 60 s for a codes run and 50 s for a speed run, so
that the whole CI job ends within 60 minutes on 2 cores. The cost bench measures these
analyses on a deck of the converter's size before the converter is drawn. This page
gives its result. Every run below is one ngspice process on one core at tt, 27 C, in
signoff's own mode (`ngbehavior=hsa`, `ng_nomodcheck`, one thread), started by
`signoff sim` with the extracted netlists of the blocks.

## The cost bench

```
make cost
python -m spangen.cost --benches linearity,codes,speed,dc [--speed-steps N] [--only-window I] [--rails collapsed] [--reltol R] [--rate-lsb-us R] [--out build/cost_X]
```

`spangen.cost` writes a deck of four mirror_bank_n, four mirror_bank_p and eight
comparators, a signoff configuration named after its output folder, and runs each bench
through `signoff sim ... -j 1`, one bench a process. The input drives the reference of
every nfet bank (plus a keep-alive of 4 LSB), every pfet bank carries I_ref, and each
comparator node sinks one nfet output and is sourced one pfet output. A fixed bench
current at each node places its trip where a converter comparator trips (2, 4, 8, 16,
32, 64, 128 and 192 LSB). Sizes, windows, rates and point counts are arguments. The
command prints one table and fails when ngspice fails, an analysis does not finish or
a figure cannot be read.

| Bench | Analyses |
|---|---|
| linearity | operating point, then one transient through ten windows of 2 LSB in rising order, each entered at 5 LSB/us, held 2 us and ramped at 0.2 LSB/us, with `meas ... when` on each comparator's OUTB. The two carry windows repeat the windows at 16 and 128 LSB. |
| codes | operating point, then one ramp transient over -2 to 258 LSB in 512 us at 1,024 output points |
| speed | operating point, then the named steps (0 to 1.5 LSB, full scale to 1.5 LSB, and onto 15.5, 16.5, 127.5 and 128.5 LSB from 0 and from full scale), each edge 0.1 us and each level held 10 us |
| dc | operating point, then a dense DC sweep of the last window, 0.01 LSB apart |

The deck holds 2,220 kit devices. With the blocks as drawn at 8361aac it holds 196,460
resistors and 8,616 capacitors, which is four times the resistors of each bank and eight
times the comparator's in the sign-off netlists. Load is ngspice's netlist loading, subcircuit and
parameter expansion and parsing times from `rusage`. The iterations and time of each
analysis are the differences of `rusage`'s totals before and after it.

## Before the levers

`python -m spangen.cost --benches linearity,codes,speed,dc --speed-steps 2` at commit
19d7834 (the blocks of 8361aac):

| Bench | Load (s) | Analysis | Iterations | Time points | Time (s) |
|---|---|---|---|---|---|
| linearity | 9.3 | op | 190 | | 9.8 |
| | | ten-window search | 20,069 | 5,665 | 1,077 |
| codes | 9.4 | op | 345 | | 17.7 |
| | | full-scale ramp | 12,880 | 2,928 | 686 |
| speed | 9.8 | op | 190 | | 10.7 |
| | | two of the ten steps | 15,397 | 3,799 | 854 |

An iteration cost 53 to 55 ms. The four benches ran at once on a machine of 8 cores
that was also running other jobs, so the times can read high. The iteration counts
do not depend on the load.

## Levers

### Newton iterations: transients instead of DC sweeps

Every converter-shaped analysis in the bench is a transient. A transient continues from
its last time point, and the search took 3.5 iterations a time point. The dense DC
sweep of one window (the dc bench in the run above) runs the whole operating-point
procedure at every point in signoff's mode. A dense DC sweep of the window at 128 LSB
(`python -m spangen.cost --benches dc --only-window 7 --window-lsb 0.5 --dense-points 51`
at commit e6f0d4a, with the new taps) took 10,099 iterations for 51 points, 198 an
operating point, against about 4 a time point in the transients. The 201-point sweep of
the window at 192 LSB in the run above was stopped after 75 minutes. The same
operating-point procedure at every point also means that a DC sweep does not carry a
comparator's state from one point to the next, so the trip it reads (128.065 LSB) lies
somewhere inside the hysteresis band of about 0.07 LSB rather than on the rising edge.

### Search: a slow ramp with `meas ... when`

A trip is read where OUTB crosses 1.65 V during the ramp, so the reading lags the true
trip by the ramp rate times the comparator's response time. The window at 128 LSB
alone (`python -m spangen.cost --benches linearity --only-window 7 --rate-lsb-us R`,
which also moves the input from 0 to 127 LSB first) read these rising trips with the
new taps:

| Ramp (LSB/us) | Trip (LSB) | Iterations | Commit |
|---|---|---|---|
| 0.2 | 128.342 | (full ten-window run) | 95f1248 |
| 0.05 | 128.165 | 8,569 | e6f0d4a |
| 0.0125 | 128.101 | 8,749 | e6f0d4a |
| 0.005 | 128.083 | 8,714 | e6f0d4a |

The lag is 1.2 us times the rate at the fast ramps and 2.4 us at the slow ones, because
the overdrive at the moment of the trip shrinks with the rate. The last two readings
put the trip at about 128.071 LSB with no lag, so at 0.005 LSB/us a single ramp reads
about 0.012 LSB late, and a second ramp at 0.0125 LSB/us removes most of that. The
iterations hardly depend on the rate, because the move into the window and the
comparators that flip on the way cost most of them, so a slow ramp is affordable. The
dense DC sweep of the same window read 128.065 LSB, 0.018 LSB below the slowest ramp,
but as said above it does not follow the rising edge, so it bounds the ramp's reading
only to the hysteresis band. The rising trip is therefore shown against the ramp's own
limit at zero rate, not against a DC sweep. The repeated carry windows of the full run
agreed with their first passes within 0.0012 LSB (16.5533 and 16.5521 LSB, 128.3434 and
128.3432 LSB), so the search repeats to well within 0.01 LSB at one rate.

### Simulator tolerance

The benches set `.option reltol=1e-6`, because the bank benches read 0.5 LSB errors at
the default. The same window with `--reltol 1e-4` (commit 460df74) took 3,908 instead
of 9,224 iterations and read the same trip, 128.343 LSB. reltol is a setting of each
deck, so it is a bench choice and not one of signoff's `[spice]` settings. The
converter bench must still show its figures unmoved at the looser tolerance.

### Rail and tap network

With `extresist simplify off` every tap contact cut and its links through the
substrate become nodes of one resistor mesh, which signoff's reduction turns into
fill-in resistors of up to 1e14 ohm. The taps and rings were drawn again (commits
54b5458 and 45f9580): tap strips are local interconnect over the tap diffusion without
metal1, strips and rings carry single contact cuts at most 20 um apart, and one rail
track ties each ring. The source rails are unchanged.

| Cell | Resistors at 8361aac (rail) | Resistors at 45f9580 (rail) |
|---|---|---|
| mirror_bank_n | 23,441 (VSS 22,513) | 2,601 (VSS 1,673) |
| mirror_bank_p | 15,922 (VDD 15,377) | 1,768 (VDD 1,223) |
| comparator | 4,876 (VSS 3,683, VDD 765) | 1,084 (VSS 559, VDD 97) |

The cost deck falls from 196,460 to 26,148 resistors. `python -m spangen.cost --benches
linearity,codes,speed --speed-steps 2` at commit 95f1248, with the new taps:

| Bench | Load (s) | Analysis | Iterations | Time points | Time (s) |
|---|---|---|---|---|---|
| linearity | 11.6 | op | 272 | | 7.7 |
| | | ten-window search | 20,150 | 5,663 | 504 |
| codes | 11.2 | op | 321 | | 9.6 |
| | | full-scale ramp | 12,527 | 2,924 | 307 |
| speed | 7.6 | op | 272 | | 6.7 |
| | | two of the ten steps | 15,550 | 3,785 | 387 |

An iteration now costs about 25 ms instead of 54 ms, and the iteration counts did not
change. The trips moved by at most 0.004 LSB. These runs shared the machine with the
sign-off of the new layout, so the times are high rather than low.

As a bound, `--rails collapsed` merges every resistor whose two ends lie on VSS or VDD in
the netlists of the last sign-off run, leaving 9,316 resistors in the deck. On the
window at 128 LSB at commit 460df74 an iteration then cost 20 ms against 70 ms as
drawn (both runs shared the machine), the trip moved by 0.002 LSB, and the search took
9,277 iterations.

The sign-off of the primitives gained as well: in `.ci/run` on a clean clone under
`taskset -c 0,1` it took 472 s at 8361aac and 226 s at 33581ed. The bank figures moved
by less than 0.0005 LSB with the new taps (bank_n 0.04271 LSB
against 0.04296 LSB at ss, 85 C), within the 0.005 LSB allowed.

### Dummies as multi-finger instances

Each dummy unit was drawn as one three-finger device instead of three devices. The
flattened GDS was the same, and Magic still extracts one device a finger, so the
device and resistor counts did not change. It also broke the placement check, which
finds dummies by their device names, so it was not kept.

## From a clean clone

`make cost` on a clean clone of f5de342 (then with the dc bench in its list), with the
new taps and no other job on the machine but CI on two other cores:

| Bench | Load (s) | Analysis | Iterations | Time points | Time (s) |
|---|---|---|---|---|---|
| linearity | 5.6 | op | 273 | | 4.3 |
| | | ten-window search | 20,151 | 5,663 | 383 |
| codes | 6.2 | op | 321 | | 5.2 |
| | | full-scale ramp | 12,786 | 2,927 | 241 |
| dc | 6.1 | op | 272 | | 4.3 |
| | | 201-point sweep of the window at 192 LSB | 49,346 | | 780 |

`make cost` on a clean clone of 31c898d ran the three benches in 417, 276 and 1,429 s
(20,153, 12,759 and 76,523 iterations), the speed bench over all ten steps.

An iteration cost 19 to 20 ms in both runs. The dc sweep read 192.055 LSB against 192.327 LSB for the
0.2 LSB/us ramp. Its log holds seven model-expression overflow errors from the fresh
operating points, and signoff voids a run with an ngspice error, so `make cost` runs
only the three converter-shaped benches and the dc bench is asked for by name.

## Warm states on the extracted stage 1

The stage benches solve stage 1 (1,295 kit devices, 16,577 resistors) in warm states,
each from a node set of its own state (`doc/stage.md`). `make stage-cost` measures what
each part of that costs, on one core a run through `signoff sim` in signoff's mode, at
tt, 27 C and ss, -40 C. It fails when a run fails or prints an ngspice error. The run
below is `make stage-cost` at 6e97fd5, on a machine that ran other jobs beside it, so
its seconds can read high. Its iteration counts do not depend on the load.

| Item | tt, 27 C | ss, -40 C |
|---|---|---|
| load and parse of the extracted stage, to the first analysis | 5.0 s | 4.3 s |
| first node set at the run's temperature and its reset | 1.1 s | 1.0 s |
| operating point of a servo state from its node set (trip8) | 8 iterations, 0.38 s | 15 iterations, 0.51 s |
| alterparam of a state's node set and reset, then the next state (trip9) | 1.0 s, then 8 iterations | 1.5 s, then 10 iterations |
| DC sweep of the input over the 15 trip currents, every node held (weight0's node set) | 135 iterations, 10.3 s | 225 iterations, 14.1 s |
| the same 15 inputs as states of their own, with a reset each | 180 iterations, 33.8 s | 175 iterations, 35.4 s |
| one code change (127.5 to 128.5 LSB, comparator 1 flips and steers) at reltol 1e-5 | 550 time points, 1,805 iterations, 40.9 s | 565 time points, 1,866 iterations, 48.8 s |
| the same at reltol 1e-4 | 296 time points, 1,394 iterations, 34.9 s | 292 time points, 1,376 iterations, 36.6 s |
| the same at reltol 1e-3 | 111 time points, 900 iterations, 24.0 s | 106 time points, 947 iterations, 26.5 s |

A warm operating point costs about half a second, and the reset that swaps a node set
costs two to three times as much, so a state costs about 1.5 s at stage 1's size and a
bench of 17 states about 33 s with its load. The held DC sweep converges at 9 to 15
iterations a point, because it changes no bit state, and takes a third of the time of
the same inputs as separate states. It suits readings that share one bit state, such
as the stage-2 residues of R24. The held currents of the sweep and of the separate
states agree within 1e-5 LSB.

The code change settles in code 8 at every tolerance. The residue current 40 us after
the step reads 0.5107 LSB at reltol 1e-5 and 0.5095 LSB at 1e-4 at tt, 27 C (0.5081 and
0.5210 LSB at ss, -40 C), and 0.2794 and 0.0815 LSB at 1e-3, so 1e-3 is too loose for
any reading of a current. The benches keep 1e-5. Each trip is read by an operating
point, which the transient tolerance does not touch.

### Mismatch across resets

The mismatch sample is drawn once a run and kept across `alterparam` and `reset`. With
seeds 1 to 3, the trip at 128 LSB read first in a deck of one state and read again after
nine resets in the stage deck agree within 1e-7 LSB at both corners (127.80893,
128.13434 and 128.01203 LSB at tt, 27 C, 127.77666, 128.15462 and 128.00705 LSB at
ss, -40 C), while the seeds differ from each other by 0.12 LSB and more.

### The node sets in 40 samples

The stage deck ran at tt, 27 C with the 40 fixed seeds of the mismatch rows. Every state
of 39 samples, and every other state of seed 12, converged in at most 11 iterations
(9.1 on average). In seed 12 the servo state at 240 LSB
took 10,400 iterations and logged a model-expression overflow, which voids a sign-off
run. The first state's shift carries a sample's bias shifts into every later node set,
but not the offset of one comparator, which moves its servo point, and with it the
comparator's internal nodes, away from the nominal node set. The rows of bench stage
are nominal, so this does not touch them, but the converter's mismatch rows will need
a node set that follows each comparator's offset, for example one taken from the
sample's own settled state below the transition, before they can rely on these node
sets.

### The converter's runs, projected

A converter of about 2,000 kit devices loads in about 8 s and takes about 1.9 s for a
reset and 0.8 s for a warm operating point, scaling stage 1's figures by the device
count.

| Item | Plan's budget (wall minutes on 2 cores) | Projection |
|---|---|---|
| linearity, 369 runs | 24.6 (measurement states) and 52 to 66 (carry states) | about 35 states a run (15 servo or held states a stage and five carry states) at 2.7 s, and the load, 103 s a run, 317 wall minutes |
| codes, 9 runs | hours | 255 code changes at about 55 s each at reltol 1e-4, 3.9 hours a run |
| speed, 9 runs, one step | 10 | one code change and its settling, about 60 to 75 s a run, 5 wall minutes |

The total stays far beyond 60 minutes. The cheapest lever measured here is the held DC
sweep, which costs about 0.7 s a point against 2.3 s for a state of its own, but it
serves only readings that share a bit state. A code change costs about 550 time points
at the benches' tolerance and 300 at 1e-4, so the codes ramp stays out of reach until a
code change is made much cheaper.

## Against the targets

| Item | Target | Best reached |
|---|---|---|
| linearity run (load, operating point, ten-window search) | 6 s | 237 s (new taps, reltol 1e-4: 10,369 iterations), 392 s at reltol 1e-6 (clean clone) |
| codes pass | 60 s | 252 s (new taps, reltol 1e-6, clean clone). At reltol 1e-4 the operating point of this deck hit a model-expression overflow, which voids a run in signoff. |
| speed transient | 50 s | 1,429 s for the ten steps (new taps, reltol 1e-6, clean clone), and about 5 times 130 s at reltol 1e-4 (5,984 iterations for two steps) |
| resistors of the converter, projected | 10,000 | about 26,000 (four banks of each polarity and eight comparators at 45f9580) |
| kit devices of the converter, projected | 2,500 | 2,220 |

The targets are out of reach on this netlist after the three recorded attempts: the
transient search of the drawn blocks, the sparser taps, and the sparser taps with the
looser tolerance, with the collapsed rails as a bound beside them. Two
things are each more than ten times off. A search through ten windows takes about
20,000 iterations, twenty times the 1,000 that the plan allows, because each move
between windows flips comparators and slews the input banks, and the ramps need about
3.5 iterations a time point. And an iteration costs about 20 ms even with every rail
resistor removed, against the plan's 6 ms, because 2,220 devices with their remaining
signal resistors still make a matrix of about 20,000 nodes.

At the figures reached with the new taps and reltol 1e-6 on the clean clone, the
converter's rows would cost 369 linearity runs of 392 s, 9 codes runs of 252 s and 9
speed runs of 1,429 s, which is about 1,205, 19 and 107 minutes on 2 cores, against the
18.5, 4.5 and 3.8 minutes of the budget. The reltol 1e-4 runs at commit e6f0d4a (`--reltol 1e-4`
with the same arguments) bring the linearity run to 237 s, still about 730 minutes on
2 cores.

What else could close the gap:

- Fit the comparator offsets on each comparator's own extracted netlist (77 devices)
  and keep only the carry windows on the converter's netlist. The offsets are a
  property of the comparator and its node, so eight small decks replace eight of the
  ten windows.
- Measure the branch currents of the loop at one operating point (about 10 s) and run
  the search as two-rate ramps only where transistor-level transitions are compared.
- Shrink the converter's netlist where no signal current flows: the dummy units' seven
  terminals each and the cascode bulks hold most of the remaining rail resistors.
- Run the Monte Carlo samples of the linearity row on more cores, since each sample is
  an independent run.
