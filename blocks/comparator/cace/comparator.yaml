# CACE datasheet of comparator. Limits are those of signoff/primitives.limits.toml.
name: comparator
description: Current comparator of the summing node IN against a replica node. The input pair is a 2 x 2 common-centroid quad of W = 4 um, L = 8 um nfet_g5v0d10v5 devices inside a dummy ring, on a tail of I_ref/64. Clamps on IN and on the replica node share their gates, which a replica stack centred on a tap at 6/13 of the supply (1.52 V) of a divider of 13 res_xhigh_po_0p35 segments sets, so the replica node sits where IN sits at balance. A second stage and two inverters restore the result, and OUTB switches a small current into or out of IN for hysteresis.
PDK: sky130A
cace_format: 5.2

authorship:
  designer: spangen

paths:
  root: ..
  schematic: .
  layout: ../../build/gds
  netlist: ../../build/cace/comparator/netlist
  runs: ../../build/cace/comparator/runs
  templates: cace
  scripts: ../../cace

pins:
  IN:
    description: summing node, compared against the replica node; a current into IN above the trip point sets OUT high
    type: signal
    direction: input
  IBIAS:
    description: bias input, takes I_ref/256 into a diode-connected nfet from which every bias of the block is mirrored
    type: signal
    direction: input
  OUT:
    description: comparator output, high when the current into IN is above the trip point
    type: signal
    direction: output
  OUTB:
    description: complement of OUT, which also switches the hysteresis current into or out of IN
    type: signal
    direction: output
  VDD:
    description: supply, bulk of every pfet
    type: power
    direction: inout
    Vmin: 3.3
    Vmax: 3.3
  VSS:
    description: ground, bulk of every nfet and body of the divider
    type: ground
    direction: inout

default_conditions:
  vdd:
    description: supply voltage
    display: VDD
    unit: V
    typical: 3.3
  i_ref:
    description: converter reference current, IBIAS takes I_ref/256
    display: I_ref
    unit: uA
    typical: 50
  corner:
    description: process corner
    display: corner
    typical: tt
  temperature:
    description: ambient temperature
    display: temperature
    unit: °C
    typical: 27
  mismatch:
    description: 1 draws the kit's local mismatch, 0 runs nominal devices
    display: mismatch
    typical: 0
  seed:
    description: random seed of the mismatch draw
    display: seed
    typical: 1

parameters:
  cmp_resolution:
    display: resolution
    description: input current difference that gives an output >= 3.0 V one way and <= 0.3 V the other, from a rising and a falling sweep of 0.2 nA/us
    spec:
      resolution:
        display: cmp_resolution
        unit: nA
        maximum:
          value: 100
    tool:
      ngspice:
        template: cmp.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, offset, resolution, delay, i_q]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  cmp_offset_nominal:
    display: offset, nominal
    description: input-referred current offset, the mean of the rising and the falling trip at mid-supply, nominal devices
    spec:
      offset:
        display: cmp_offset_nominal
        unit: nA
        minimum:
          value: -25
        maximum:
          value: 25
    tool:
      ngspice:
        template: cmp.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, offset, resolution, delay, i_q]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  cmp_delay:
    display: delay
    description: input step to output at mid-supply, 100 nA overdrive, summing node loaded with 1 pF, the slower of the two edges
    spec:
      delay:
        display: cmp_delay
        unit: us
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: cmp.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, offset, resolution, delay, i_q]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  cmp_current:
    display: supply current
    description: quiescent supply current at zero input current, the larger of the rising and the falling sweep
    spec:
      i_q:
        display: cmp_current
        unit: uA
        maximum:
          value: 5.0
    tool:
      ngspice:
        template: cmp.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, offset, resolution, delay, i_q]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  cmp_offset:
    display: offset, mismatch
    description: mean + 3 sigma of the input-referred current offset over 40 fixed-seed samples at the typical corner
    spec:
      offset_3sigma:
        display: cmp_offset
        unit: nA
        maximum:
          value: 50
    tool:
      ngspice:
        template: cmp.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, offset, null, null]
        collate: seed
        script: three_sigma.py
        script_variables: [offset_3sigma]
    conditions:
      mismatch:
        typical: 1
      seed:
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  magic_drc:
    display: Magic DRC
    description: full rule deck of Magic
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        gds_flatten: true

  klayout_drc:
    display: KLayout DRC
    description: the kit's KLayout rule deck
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        args: ['-rd', 'feol=true', '-rd', 'beol=true', '-rd', 'offgrid=true']

  lvs:
    display: LVS
    description: netgen, layout against the xschem netlist
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool: netgen_lvs
