=============
Design review
=============

The plan for the spangen primitives and the 8-bit converter had one design review
before any work was filed. It looked for failures in normal operation, at limits,
errors and mode changes, and against the flow budgets. A later review of the next
primitives (mirror banks, layout check, comparator and linearity library) and their
seams added R14 to R18, and a review of the flow budgets after the mirror banks added
R19 to R23. A review of the converter's measurement plan after the cost study and
stage 1 added R24 to R28. Every finding changed the plan, and no requirement or limit
was eased.

Findings
========

The table below lists each finding with the case that fails, its severity, the change
made to the plan and the test or run that covers it. Severity is high when a signed-off
converter could be wrong, medium when a gate could be void or the 60-minute CI bound
could be missed, and low otherwise. If the covering test is not built yet, the row says
so and names the pending row that holds the work. You will find the row
spangen:design_review in ``signoff/pending`` until every finding names a test that
exists.

.. list-table::
   :header-rows: 1
   :widths: 7 29 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At I_in = 20 uA stage 1 decides 0110 and leaves 1.25 uA that must be sourced
       into stage 2. An NMOS stage-2 diode can only sink, so D5 to D8 stay at 0000 and
       every code loses its low nibble.
     - high
     - The residue goes into a PMOS diode and stage 2 mirrors stage 1 (PMOS copies,
       NMOS weights), with the polarity folded in the conversion mirror. The circuit
       and the loop both clip the residue at 0 and at stage-2 full scale.
     - Partly. The loop clips the residue at 0 and at the stage-2 full scale, and
       ``tests/test_description.py`` reads a negative and an over-range residue from
       converter descriptions in ``tests/cases/linearity/`` and checks the clipped
       residue and the codes against hand values. Stage 1 (block stage1,
       ``spangen/adc/stage.py``) sinks its residue copy at RES while the residue
       weights of the set bits source into it, so stage 2 must source the difference,
       and the generator builds the stage-2 polarity with pfet copies and nfet weights
       (``tests/test_stage.py``). The stage bench receives RES with a common-gate
       nfet into a pfet diode of 16 stage-2 units, the input that stage 2 is to
       present, and prints the residue error against I_in less the selected weights
       (row stage_residue_err, at most 0.0959 LSB against 0.1 LSB at tt, ss and ff at 85 C in ``make stage-benches``, runs at dfabecb and 0b97703 listed in ``blocks/stage1/datasheet.md``; the other six runs timed out, did not finish or failed (``doc/stage.md``)). Stage 2, the carry and codes benches come with adc8
       (adc8:spec:carry_agreement, adc8:spec:missing_codes).
   * - R2
     - Eq. 20 of the histogram paper gives (n0 - n255)/3400 in volts of a 2 V full
       scale. Taken as a share of full scale it overstates the offset, and a converter
       inside the 6 % offset row can fail it.
     - medium
     - The offset is (n0 - n255)/6800 of full scale, which is 0.78 % for a +2 LSB
       shift (n0 - n255 = 53). The transition-level reference uses the paper's
       mid-range definition.
     - ``tests/test_histogram.py``. A converter shifted by +2 LSB gives n0 - n255 = 53
       and 0.78 % (test_shift_of_two_lsb_against_hand_value), a 2 % gain gives the hand
       gain and offset (test_gain_of_two_percent_against_hand_value), and in five
       synthetic converters the histogram's gain and offset lie within two counts of
       the transition-level figures (test_histogram_agrees_with_transitions).
   * - R3
     - The loop took every comparator as ideal, although a 3 sigma offset of 50 nA is
       0.26 LSB. A stuck stage-2 comparator could pass DNL, INL and carry_agreement.
     - high
     - Each sample measures the eight comparator offsets and feeds them to the loop.
       carry_agreement must hold in each of 40 samples at every corner, a nominal
       offset row and a transistor-level codes bench are added, and the cascode-short
       fault is given an estimate above 0.75 LSB.
     - Partly. In ``signoff run signoff/primitives.toml`` at commit 18aa56c, on the
       extraction with R and C, the comparator's nominal offset (cmp_offset_nominal)
       reads -1.02 to 0.31 nA at nine corner-temperatures, and its offset over 40
       samples lies between -17.13 and 17.16 nA at 3 sigma about the mean, against
       50 nA (cmp_offset and the project's row cmp_offset_low). The carry and codes
       benches come with adc8
       (adc8:spec:carry_agreement, adc8:spec:missing_codes,
       adc8:faults:cascode_gate_to_drain).
   * - R4
     - With a 0.2 % NMOS unit a 0 to 1.5 LSB step needs about 50 us to pass 0.75 LSB
       (48 us at tt, 53 us at ss and -40 C). A rate measured on a full-scale step
       passes while conversions near code 0 take over 100 us.
     - high
     - The rate is the worst settling over named steps near code 0, the major carries
       and full scale. Input settling becomes a sizing constraint.
     - Partly. The sizing run (``make sizing``, ``doc/sizing/results.md``) steps the
       input diode of every NMOS candidate, with its five 16-unit copies and a
       quarter-unit keep-alive, from 0 to 1.5 LSB at ss, -40 C and tt, 27 C, and
       rejects a unit whose copy needs more than 10 us to reach 1.25 LSB. The chosen
       unit (three devices of 4 um x 20 um) takes 6.90 us and 8.48 us. Stage 1 carries
       a keep-alive of one unit from its weight array into the input diode and returns
       it with one unit at each copy node (``tests/test_stage.py``). The speed bench
       over the named steps comes with adc8 (adc8:spec:sample_rate).
   * - R5
     - A GDS without the expected top cell gave zero devices, no finding and exit 0. An
       all-clipped converter divided by zero in eq. 11, which voided the run and let a
       planted fault count as not caught.
     - medium
     - The layout check prints its counts and fails on zero devices, on a count that
       differs from the group map, and on a missing, truncated or wrong-top-cell GDS.
       Degenerate data gives dnl = inl = 255 and linear_pass = 0.
     - Partly. The layout check (``make layoutcheck``, ``spangen.layoutcheck``) prints
       the units it found per group against the block's count, the dummies per side and
       the rings before any finding. ``tests/test_layoutcheck.py`` fails it on a
       missing, empty, truncated, garbled or wrong-top-cell GDS, on a cell with zero
       devices, on a group whose count differs from the block's and on an open ring.
       In ``signoff run signoff/primitives.toml`` the three planted faults
       (``tests/faults/bank_*.patch``) each fail it with their line.
       ``tests/test_histogram.py`` gives dnl = inl = 255 and linear_pass = 0 for an
       all-clipped converter, for a ramp that never leaves code 0 or never reaches
       code 255, and for a description that is missing, empty, short or garbled, where
       the command also exits with an error.
   * - R6
     - The models bin the thick-oxide devices only up to L = 20 um, and a single-device
       pair at 3.125 uA then stays at 0.35 to 0.5 % sigma at any W, above the 0.30 %
       row. The older libs.ref models accept L = 24 um and would pass a size that
       signoff cannot simulate.
     - low
     - A unit is a series stack of devices with L <= 20 um, carried through every
       view. Sizing loads the models exactly as signoff does and includes the stack
       depth.
     - The unit is a stack of L = 20 um devices in series in every view, three of
       them for the nfet and two for the pfet. ``tests/test_unit_array.py`` checks the
       stacked device count, the series chain and L <= 20 um in the xschem netlist.
       ``tests/test_tech.py`` reads the longest binned length (20 um) from the kit's
       models and rejects L > 20 um in the kit check and in unit_array.
       ``tests/test_mirror_bank.py`` checks the stacks and L <= 20 um for every device
       of both mirror banks, and LVS matches their 155 (pfet) and 246 (nfet) devices
       in ``signoff run signoff/primitives.toml`` at commit 18aa56c. In
       ``signoff run signoff/primitives.toml`` LVS matches all 36 devices of
       unit_pair_n and all 24 of unit_pair_p, and n_ratio_sigma (0.1909 %) and
       p_ratio_sigma (0.2027 %) pass. The sizing run (``make sizing``) simulates every
       candidate through ``signoff sim``, so the models load as signoff loads them,
       over stack depths of 1 to 4, and found that the nfet needs three devices in
       series. Its hand check (``doc/sizing/results.md``, Hand check) agrees with the
       Monte Carlo within 8 % (nfet) and 27 % (pfet).
   * - R7
     - At 13.28 samples per LSB a code 1.76 LSB wide reads 23 counts (DNL 0.73) with
       probability 0.625 and passes the 0.75 LSB row.
     - high
     - The resolution is stated as one count (0.075 LSB). A code of 1.83 LSB, one
       count past the limit, must fail, and the 1.76 LSB code stays as a listed miss.
       The exact transition-level DNL and INL are printed beside the histogram's.
     - Partly. In ``tests/test_histogram.py`` a code of 1.83 LSB reads 24 counts and
       fails (test_code_of_183_lsb_fails_dnl), 22 and 23 counts of 13 pass and fail
       (test_dnl_either_side_of_the_limit), and the 1.76 LSB code, which reads 23
       counts and passes, is the listed miss test_code_of_176_lsb_fails_dnl
       (``xfail``, strict). ``doc/linearity.md`` states the resolution. dnl_exact_lsb
       comes with the converter datasheet (spangen:release:datasheet).
   * - R8
     - Primitive mismatch rows at every corner and temperature cost 360 runs a row,
       and the ``.lib tt_mm`` form spends several seconds loading models in each run.
     - medium
     - Primitive mismatch rows run at tt only with 40 samples, and the converter's
       rows carry every corner. Benches are plain decks to which signoff supplies its
       expanded model includes. Every budget is runs times measured cost.
     - ``signoff run signoff/primitives.toml`` in ``.ci/run``, which prints the time
       of each step.
   * - R9
     - At the plan's own costs the counted runs take 45.7 min, and the uncounted
       codes, speed and supply benches raise the job to about 102 min before DRC,
       LVS, extraction of the fault copies and installs.
     - medium
     - Every row is counted in core-minutes (108 of 110), the codes bench is one warm
       sweep, and one linearity run is budgeted at 8 s.
     - ``.ci/run`` step times under ``taskset -c 0,1``. On a clean clone of commit
       998f636 (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), with the
       comparator signed off, the whole job took 1121 s: pytest 58 s, views 12 s, the
       layout check 7 s, the primitives sign-off 991 s, adc8 1 s, the CACE smoke run
       50 s and the stale-page check 1 s. The full CACE runs left the job at commit
       188d886, where it took 1048 s, and the views are drawn once. On a clean clone of
       8361aac, with the linearity library, the job took 599 s (pytest 63 s, the
       primitives sign-off 472 s, the CACE smoke run 45 s). With the sparser taps, on a
       clean clone of 33581ed, it took 357 s (pytest 69 s, the primitives sign-off
       226 s, the CACE smoke run 43 s). The converter's own rows
       cost far more than their budget on a netlist of its size
       (``doc/simulation_cost.md``), so the job's bound is open until the cost gap is
       closed.
   * - R10
     - On a 1030-device netlist a cold operating point took 2825 Newton iterations
       (about 12 s), and every ``op`` after ``alter`` started cold. About 350 bisection
       solves a run take about an hour.
     - medium
     - Searches are warm narrow sweeps with fixed point counts, branch currents come
       from one operating point, and each comparator offset takes one sweep. The bench
       sets signoff's ``minutes`` so that an overrun fails, and one run is timed on a
       two-stage netlist before layout.
     - Partly. ``make cost`` (``spangen.cost``) times an operating point and a warm
       ten-window ramp search on a converter-size extracted deck of 2,220 devices. At
       commit 19d7834 the operating point took 190 iterations (9.8 s) and the search
       20,069 iterations (1,077 s) on one core, against the 6 s budget
       (``doc/simulation_cost.md``). The linearity bench comes with adc8 (adc8:spec:dnl
       and the other linearity rows).
   * - R11
     - Pair sigma is about 20 % higher at -40 C than at 27 C (0.263 % and 0.319 % for
       the nfet stack). A unit that just meets the pair row gives about 90 % yield at
       -40 C with comparator offsets at their limit, and 36 of 40 samples then pass
       with probability 0.65.
     - high
     - The sizing Monte Carlo and the settling run at -40 C, the yield model holds the
       comparator offsets at the cmp_offset limit, and the model yield there must be
       at least 0.97.
     - Partly. The sizing run (``make sizing``, ``doc/sizing/results.md``) takes the
       pair sigma at -40 C, draws the comparator offsets at 50 nA (3 sigma) in the
       behavioural converter, and accepts a budget only when the 90 % lower bound of
       the model yield is at least 0.97 (0.9792, bound 0.9764, for the chosen
       budget). ``tests/test_sizing.py`` and ``tests/test_loop.py`` cover the choice
       and the model. The mc_yield row comes with adc8 (adc8:spec:mc_yield).
   * - R12
     - The plan cited the 120-minute limit of CI, so a 90-minute run breaks the
       60-minute requirement and nothing fails.
     - medium
     - ``.ci/run`` puts its own 60-minute time-out around the job and fails when it
       expires.
     - The time-out in ``.ci/run``.
   * - R13
     - Stage-1 units and their dummy rings alone take about 79,000 of the 100,000
       um^2 allowed (W = 8 um pfet and 4 um nfet stacks).
     - low
     - The plan carries an area estimate. Each polarity of stage 1 is one
       common-centroid array with one dummy ring, and the unit uses the smallest W
       that headroom allows.
     - Partly. ``signoff run signoff/primitives.toml`` at commit 18aa56c records the
       area of each mirror bank with its cascodes, bias, buses and rail bus
       (mirror_bank_p 36,594 um^2, mirror_bank_n 39,039 um^2). The adc8.area_um2
       stretch row is recorded once adc8 has a layout. It has no pending row because
       a stretch row gates nothing.
   * - R14
     - With the W = 4 um stacked nfet unit and a best-set ideal cascode bias, the
       8-unit output read 0.45 LSB low at 0.8 V (27 C) and 0.67 LSB at 85 C. A wider
       unit held the window but a 0 to 1.5 LSB step then took 142 to 159 us to reach
       1 LSB, and a bias fed from the input bank's own reference collapses at code 0.
     - high
     - The window is 1.1 to 1.95 V and each comparator clamps its summing node inside
       it. The bias current comes from the fixed reference, one bias a polarity. A
       keep-alive unit flows in the input diode and a matched PMOS unit returns it at
       each copy node. The window is a sizing constraint.
     - Partly. In the sizing run (``make sizing``, ``doc/sizing/results.md``) every
       stage-1 candidate drives an 8-unit output under the review's cascode
       (W = 80 um, L = 2 um NMOS and 40 um, 4 um PMOS) at its best bias, with the
       reference cascoded the same way, and must stay within 0.1 LSB of its
       ideal current over 1.1 to 1.95 V at ss and ff from -40 to 85 C. The chosen
       units reach 0.0883 LSB (NMOS) and 0.0944 LSB (PMOS), both at ss, 85 C. The
       settling runs carry the keep-alive. Each mirror bank draws its cascode bias
       from its own IBIAS pin, one unit of current that never comes from IREF, and
       ``tests/test_mirror_bank.py`` checks that the bias stack runs from the rail to
       IBIAS with every gate on IBIAS. In ``signoff run signoff/primitives.toml`` at
       commit 18aa56c, on the extraction with R and C, bank_n_weight_err reads at
       most 0.0430 LSB and bank_p_weight_err at most 0.0130 LSB (both at ss, 85 C)
       over 1.1 to 1.95 V at nine corner-temperatures, and the mismatch rows read
       0.141 LSB and 0.263 LSB against 0.5 LSB. The comparator's clamps keep its
       summing node between 1.243 and 1.821 V over the sweeps, the delay steps, the
       held inputs and 25 uA drawn out of and fed into it, at nine corner-temperatures
       in the same run at commit 18aa56c (the project's rows cmp_window_low and
       cmp_window_high), and the delay row cmp_delay reads at most 1.384 us. In stage 1
       the residue node is received by a common-gate nfet whose gate bias holds it near
       the summing nodes instead of one VSG below VDD (RES stays between 1.50 and 1.75 V where the residue is read, against about 2.4 V where a cascoded pfet weight leaves saturation, and the summing nodes stay between 1.177 and 1.916 V, at tt, ss and ff at 85 C in ``make stage-benches``, runs at dfabecb and 0b97703 listed in ``blocks/stage1/datasheet.md``; the other six runs timed out, did not finish or failed (``doc/stage.md``) and stand in ``signoff/pending``). The speed bench comes with
       adc8 (adc8:spec:sample_rate).
   * - R15
     - At I_in = 50 uA the clamps of nodes 1 to 4 supply 46.9 uA from VDD, so the
       316 uA supply estimate is 363 uA before any bias.
     - medium
     - The clamp current and the keep-alive are in the supply budget (about 368 uA),
       one cascode bias serves each polarity, and the supply is measured at full scale
       on the two-stage netlist before layout.
     - Partly. The comparator's bench draws 25 uA out of its summing node, and its
       datasheet page says what the nfet clamp then supplies from VDD (at tt, 27 C in
       ``signoff run signoff/primitives.toml`` at commit 18aa56c the supply current
       rises from 3.62 uA to 28.57 uA). Stage 1 draws at most 338.8 uA at tt, ss and ff at 85 C in ``make stage-benches``, runs at dfabecb and 0b97703 listed in ``blocks/stage1/datasheet.md`` at full-scale input with
       every bias, the clamps and the one-unit keep-alive included (row stage_supply,
       361 uA). The supply bench comes with adc8 (adc8:spec:supply_current).
   * - R16
     - Every new ``op`` or ``dc`` in ngspice starts cold. With hysteresis a cold solve
       left a latch at q = 1.525 V and qb = 1.516 V, and eleven cold solves a run cost
       about 135 s against the 8 s budget.
     - medium
     - A linearity run is one analysis started at large overdrive and seeded by
       .nodeset, windows start below the hysteresis, branch currents are read with
       every comparator input outside its band, and held-input cases run as transients.
     - Partly. The comparator's bench ``cmp`` runs each search as one slow ramp
       transient that starts at 100 nA of overdrive, and its held inputs as one
       transient whose holds are each entered from a known state. A DC sweep does not
       serve, because in signoff's simulator mode every DC point runs the whole
       operating-point procedure from its start, so an upward and a downward sweep of
       the comparator gave the same trip. The bench seeds its operating point with a
       node set at reltol = 1e-6, and resets the circuit before each later analysis,
       after a default-tolerance solve at ss, 27 C put the tail at 0.07 V and an
       operating point started from the last held state diverged. In
       ``signoff run signoff/primitives.toml`` at commit 18aa56c the held output lies
       within 74 uV of a rail at nine corner-temperatures (the project's row
       cmp_held_rail). Stage 1's benches solve each state by one operating point from
       a committed node set of its own state (``blocks/stage1/nodesets.txt``, written
       by ``python -m spangen.adc.states``), in about 10 iterations, and start each
       held-input transient from such a state. The linearity bench comes with adc8
       (adc8:spec:dnl and the other linearity rows).
   * - R17
     - Comparator 1 trips only at 127/128. Left unfitted, its offset exceeds 0.1 LSB in
       about 24 % of samples, so a correct converter passes 40 of 40 with probability
       about 1.5e-5.
     - medium
     - Comparator 1 is fitted at 127/128, which agrees by construction, and 126/127 and
       128/129 from the same sweep test the carry.
     - Partly. ``spangen.linearity.carry`` leaves 127/128 out of carry_error_lsb and
       reports it as fitted (test_fitted_transition_agrees_by_construction in
       ``tests/test_carry.py``), and a residue weight 0.5 LSB low that the loop misses
       is caught at 128/129 (test_residue_loss_is_caught_by_the_stage_2_transition).
       The transistor-level sweeps come with adc8 (adc8:spec:carry_agreement).
   * - R18
     - A correct 32-unit stacked bank extracts as 64 devices whose upper devices drain
       into private mid-stack nets, so grouping by drain adds 32 one-device groups and
       fails the clean bank. Extractors also swap source and drain.
     - medium
     - Chains joined by private nets merge into one unit at their centroid, source and
       drain are interchangeable, and the group is keyed on the chain end that is not
       the rail. A clean stacked bank with mirrored columns must pass.
     - ``spangen.layoutcheck`` merges chains joined by private nets that share a gate
       into units, takes source and drain as interchangeable and keys each unit on its
       chain end off the rail. In ``tests/test_layoutcheck.py`` both drawn banks (three-
       and two-device stacks, mirrored columns) pass, also with their drain labels
       removed, a chain with swapped terminals merges, and the centroids read from the
       GDS agree with those of the group map within 0.06 um, while twice the pitch or
       swapped axes miss.
   * - R19
     - A bit with hysteresis is a step, so a trip cannot be interpolated between sweep
       points. Ten windows of at least 10.2 LSB in about 32 points leave 0.32 LSB a
       step, and each trip is then known to 0.16 LSB against carry_agreement's 0.1 LSB.
       A dense sweep to 0.01 LSB needs about 510 points (7,500 Newton iterations).
     - high
     - Trips are located to 0.01 LSB by a search that resolves a step cheaply, such as
       one slow ramp transient with ``meas ... when`` on each bit, and the search is
       shown once against a dense sweep.
     - Partly. The cost bench reads each trip with ``meas ... when`` on a ramp
       transient. On the window at 128 LSB (commits 95f1248 and e6f0d4a) it read
       128.342, 128.165, 128.101 and 128.083 LSB at 0.2, 0.05, 0.0125 and 0.005 LSB/us,
       so a ramp of 0.005 LSB/us reads about 0.012 LSB late and two rates remove most
       of the lag, at about the same iteration count. A DC sweep in signoff's mode
       solves every point afresh, so it does not follow the rising edge and bounds the
       trip only to the hysteresis band (128.065 LSB). On stage 1 each trip is read in
       one operating point with the input servoed on the tripping comparator's OUT at
       2.5 V, which is the rising trip itself. At tt, 27 C the 13 trips that the
       slow-ramp bench of 9296c61 read at 0.003 LSB/us agree with the servo within
       0.014 LSB, and the servo moved by 0.0005 LSB between OUT at 2.3 and 2.8 V
       (``doc/stage.md``). The row it protects comes with adc8
       (adc8:spec:carry_agreement).
   * - R20
     - A stale-page check with a tolerance of a tenth of the row's margin fails every
       row whose margin is negative, such as an unmet stretch row, even on a current
       page. Far inside a two-sided row the tolerance grows so large that a figure of
       the wrong sign passes.
     - medium
     - A page's signoff figure must agree with the fresh one within 0.1 % (or one unit
       of its last printed digit), whatever its margin, and a page row with no fresh
       figure fails.
     - ``make pagecheck`` (``spangen.pagecheck``) in ``.ci/run`` compares every page
       with the job's own sign-off run. ``tests/test_pagecheck.py`` fails it just past
       0.1 % and passes it just inside, on both sides and for a row whose page figure
       breaks its limit, reports the same worst row when two rows are off by unequal
       amounts in either order, and fails it on a missing page, a missing values file,
       a page row with no fresh figure, a locked row missing from the page and garbled
       page rows.
   * - R21
     - The cost table was measured without signoff's start-up lines (``ngbehavior=hsa``
       and ``ng_nomodcheck``). Without them the same seeds draw other mismatch samples
       (seed 4 of bank_n reads 0.0509 LSB with them and 0.1517 LSB without), every
       figure moves and the load time grows with the square of the device count.
     - medium
     - Costs are measured in signoff's mode, and a change of simulator settings is a
       design change made in both configurations at once, with the sizing and every
       met row run again.
     - ``make cost`` runs every deck through ``signoff sim``, so it uses signoff's
       start-up lines, and ``tests/test_spice_settings.py`` fails when
       ``signoff/primitives.toml`` and ``signoff/adc8.toml`` carry different
       ``[spice]`` settings. No simulator setting was changed by the cost study.
   * - R22
     - A codes sweep of 1,024 points at 14.7 Newton iterations a point is about 15,000
       iterations, about 73 s at 4.8 ms an iteration for 2,500 devices, against a
       budget of 40 s.
     - medium
     - The codes and speed benches are timed beside the linearity bench on the
       extracted stages, and the codes budget is 60 s a run.
     - Partly. On the converter-size deck at commit 19d7834 the codes-shaped ramp
       transient took 12,880 iterations (686 s) and two of the ten speed steps 15,397
       iterations (854 s), against 60 s and 50 s (``doc/simulation_cost.md``). On the
       extracted stage 1 one code change with its comparator flip and steering took
       about 550 time points and 1,700 to 1,900 iterations in the held bench, and the
       cost study gives it at three tolerances with the projected cost of the
       converter's runs (``doc/simulation_cost.md``). The rows come with adc8
       (adc8:spec:missing_codes, adc8:spec:sample_rate).
   * - R23
     - The review run used 1.81 cores on average, so 110 core-minutes take about 61
       minutes on 2 cores, and the serial steps (install, pytest, views, layout check)
       use one core however many there are.
     - medium
     - The budget is kept in wall-minutes on 2 cores with about 10 % in hand (54.3
       minutes), and a linearity run is budgeted at 6 s.
     - Partly. ``.ci/run`` prints the time of each step, and R9 records them for a
       clean clone under ``taskset -c 0,1``. The converter's rows, which hold most of
       the budget, come with adc8.
   * - R24
     - The copies run at one current in a state, so a ratio read at 128 LSB and used at
       the trips at 16 and 240 LSB misplaces them by about 0.07 LSB at one sigma, and
       at the 127/128 servo point D1 half-steers every 128 LSB weight.
     - high
     - Each node is read at the currents where its comparator trips, and stage 2 in
       held states with residues of 1 to 15 LSB. Each reading is shown against the
       slow-ramp trips.
     - Partly. Bench measure (``blocks/stage1/benches.toml``) reads each tripping node
       at its own trip current, k x 16 LSB, in a held state of its own, and servoes the
       input on OUT at 2.5 V, where the bit still rests at its rail, so no weight is
       half-steered. The servo trips agree with the slow-ramp trips of the earlier
       bench within 0.014 LSB at tt, 27 C (``doc/stage.md``). The held readings do not
       yet predict the trips within 0.1 LSB (stage_predict_err, R25). A DC sweep of the
       input with every node held cost 158 iterations a point on the extracted stage,
       against about 10 for a state of its own (``doc/simulation_cost.md``). Stage 2's
       held states come with stage 2.
   * - R25
     - Comparator 1's offset is fitted at 127/128, so carry_agreement read there
       agrees by construction, and the S2 case passes.
     - high
     - The five compared transitions each need a bit state, counted in the linearity
       row. A transition not reached fails the row, and no fitted transition is
       compared.
     - Partly. On stage 1 the row stage_predict_err compares 11 transistor-level trips
       with their prediction from held balances, and leaves out the four transitions
       at which the comparators were fitted (``spangen.adc.stagepost.fitted_transition``,
       tested in ``tests/test_stage_benches.py``). It misses by up to 0.15 LSB, at the
       trips of comparators 2 and 3 that D1's weight enters, because a comparator's
       threshold moves with the stage's bit state (``doc/stage.md``), and stands in
       ``signoff/pending``. The converter's row comes with adc8
       (adc8:spec:carry_agreement).
   * - R26
     - The codes and speed rows were costed below what the converter does: its ramp
       makes 255 code changes and about 500 flips, and 8 ms an iteration is below the
       device evaluation alone.
     - medium
     - The codes cost is counted as 255 code changes at a measured cost a flip, 8 ms
       is dropped, and the speed step is costed at 2 to 2.5 minutes.
     - Partly. A code change with its comparator flip and steering cost about 550
       time points on the extracted stage 1 in the held bench, and the cost study
       gives it at three tolerances (``doc/simulation_cost.md``). The codes and speed
       benches come with adc8.
   * - R27
     - One node set converged warm at nominal devices only, while a committed set must
       serve every corner, 40 samples and three patched copies.
     - high
     - The node set is kept whole until a shorter one is shown, the bench runs outside
       CI at every corner with all seeds and records its iterations and errors, and a
       patched copy may build its node set from the netlist just built.
     - Partly. The node sets of 114 named nodes, written by
       ``python -m spangen.adc.states`` at -40, 27 and 85 C and interpolated at the
       run's temperature, with each corner's shift taken from its first state, solve
       every state at the nine corner-temperatures in 8 to 19 iterations
       (``doc/stage.md``). The 27 C table alone failed at -40 C. Of the 40 samples at
       tt, 27 C, every state converged in at most 11 iterations but one: in seed 12 the
       servo state at 240 LSB took 10,400 iterations and logged a model-expression
       overflow, which voids a run (``make stage-cost`` at 6e97fd5,
       ``doc/simulation_cost.md``), so the mismatch runs still need a node set that
       follows each comparator's offset. Every run prints its iterations. The patched
       copies come with the converter's faults.
   * - R28
     - A window row read while bench sources hold the summing nodes reads the sources,
       the 15 trips need 15 transistor-level readings, and the held bench makes about
       twenty moves of 44 s each.
     - high
     - Window rows read free nodes, each trip is its own reading, the held bench is
       costed at its moves, and a row that does not fit stays pending with its full
       runs outside CI.
     - Partly. Bench window in ``signoff run signoff/primitives.toml`` reads the window
       rows from the free nodes at both ends of the input range at the nine
       corner-temperatures. Bench stage reads each of the 15 trips by its own servo and
       the nodes free in 17 states, but took about 4 wall-minutes for its nine runs in
       ``.ci/run`` on 2 cores at 6197f23, so it runs outside CI (stage_trip_err in
       ``signoff/pending``). The held bench makes ten moves, four of which flip
       comparator 1 at about 550 time points each, and runs outside CI
       (stage_held_rail in ``signoff/pending``).

Later cases
===========

Two further cases came from reading the plan after the design review. No simulation
was run for them. Both apply to the plan as written and concern parts that are not
built yet, so their rules are kept in the pending rows that will build those parts.

.. list-table::
   :header-rows: 1
   :widths: 7 36 8 27 22

   * - Case
     - Failing case
     - Severity
     - Rule
     - Held in
   * - S1
     - With no latch or hysteresis, D1 can rest between the rails at I_in = 128.0 LSB
       and steer part of each I_ref/2 weight. With 60 % steered the later comparators
       decide 0, 1, 1, and the code reads 51 or 179 for as long as the input is held,
       while every row can still pass.
     - high
     - The comparator has hysteresis above its noise and below 0.1 LSB, so that every
       bit rests at a rail. The codes and carry sweeps fail on a code more than 2 LSB
       from the loop's.
     - The comparator has switched feedback currents into its summing node, and in
       ``signoff run signoff/primitives.toml`` at commit 18aa56c its hysteresis is 13.7
       to 14.4 nA at nine corner-temperatures, below 19.5 nA (cmp_hysteresis) and 160
       to 193 times its input-referred rms noise (cmp_hysteresis_noise). With the
       input held at five points across the trip band, each entered from below and
       from above, OUT stays within 74 uV of a rail (cmp_held_rail), and cmp_resolution
       reads at most 14.39 nA. ``tests/test_comparator_bench.py`` checks the hysteresis
       against the feedback currents. In stage 1 the held bench holds the input at
       five points across comparator 1's trip band, each entered from below and from
       above, each hold a transient from a warm state settled at 127.5 or 143.5 LSB
       (bench held of ``blocks/stage1/benches.toml``, run by ``make stage-benches``
       outside CI; its figures and runs are in ``blocks/stage1/datasheet.md``, and the
       row stage_held_rail stands in ``signoff/pending`` because the ten holds do not
       fit the flow budget). The failure of the earlier held bench at ss, -40 C did not
       recur on 9296c61, and the earlier slow-ramp failures at 27 C came from a
       spurious branch of the PDK's resistor model (``doc/stage.md``). The codes
       sweeps come with adc8 (adc8:spec:missing_codes).
   * - S2
     - carry_agreement compares the loop with the same trips that its comparator
       offsets were fitted to, so the 15/16 and 127/128 transitions agree by
       construction and the residue path is never checked. Near zero residue the
       I_ref/2 residue weight can lose about 0.4 % (0.5 LSB), which makes code 128
       about 0.5 LSB wide while the loop reports a DNL near 0.
     - high
     - The carry sweeps also convert 14/15, 16/17, 126/127 and 128/129, which stage 2
       decides, and the stage-2 offsets are fitted at other transitions.
     - Partly. The converter description names the transition at which each offset
       was fitted, and ``spangen.linearity.carry`` fails when an offset other than
       comparator 1's was fitted at a compared transition or at one that its
       comparator does not decide (test_offsets_fitted_at_a_compared_transition_fail
       and test_description_fitted_at_a_compared_transition_fails in
       ``tests/test_carry.py``). The sweeps come with adc8 (adc8:spec:carry_agreement).
