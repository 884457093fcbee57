# CACE datasheet of unit_pair_n. Limits are those of signoff/primitives.limits.toml.
name: unit_pair_n
description: Two matched nfet_g5v0d10v5 units (a diode-connected input and an output), each a stack of three W = 4 um, L = 20 um devices, inside a dummy ring and a p+ guard ring.
PDK: sky130A
cace_format: 5.2

authorship:
  designer: spangen

paths:
  root: ..
  schematic: .
  layout: ../../build/gds
  netlist: ../../build/cace/unit_pair_n/netlist
  runs: ../../build/cace/unit_pair_n/runs
  templates: cace
  scripts: ../../cace

pins:
  IN:
    description: input unit drain and shared gate, takes the reference current from the supply
    type: signal
    direction: inout
  OUT:
    description: output unit drain
    type: signal
    direction: inout
  VSS:
    description: ground, bulk of every unit and the guard ring
    type: ground
    direction: inout

default_conditions:
  vdd:
    description: supply voltage
    display: VDD
    unit: V
    typical: 3.3
  i_ref:
    description: converter reference current, the input unit carries I_ref/16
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
  n_ratio_mean:
    display: ratio error, nominal
    description: output over input current minus one, both drains at the input drain voltage
    spec:
      ratio_err:
        display: n_ratio_mean
        unit: '%'
        minimum:
          value: -0.1
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: pair_n.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, ratio_err, drain_v]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  n_ratio_sigma:
    display: ratio error, mismatch
    description: sigma of the ratio error over 40 fixed-seed samples at the typical corner
    spec:
      ratio_sigma:
        display: n_ratio_sigma
        unit: '%'
        maximum:
          value: 0.3
    tool:
      ngspice:
        template: pair_n.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, ratio_err, drain_v]
        collate: seed
        script: mismatch.py
        script_variables: [ratio_sigma]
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
