# CACE datasheet of mirror_bank_p. Limits are those of signoff/primitives.limits.toml.
name: mirror_bank_p
description: Binary-weighted cascode mirror bank of pfet_g5v0d10v5 units, with a diode-connected reference of 16 units and outputs of 8, 4, 2 and 1 units placed by common centroid on a grid of 8 rows and 4 columns inside a dummy ring and an n+ guard ring. Each unit is a stack of two W = 8 um, L = 20 um devices under one W = 20 um, L = 4 um cascode, and the cascode gates are held by a stack of four W = 8 um, L = 20 um devices fed on IBIAS.
PDK: sky130A
cace_format: 5.2

authorship:
  designer: spangen

paths:
  root: ..
  schematic: .
  layout: ../../build/gds
  netlist: ../../build/cace/mirror_bank_p/netlist
  runs: ../../build/cace/mirror_bank_p/runs
  templates: cace
  scripts: ../../cace

pins:
  IREF:
    description: drain of the reference cascodes and gate of every unit, carries I_ref through the 16 reference units
    type: signal
    direction: inout
  IBIAS:
    description: top of the bias stack and gate of every cascode, carries one unit current (I_ref/16)
    type: signal
    direction: inout
  OUT8:
    description: cascode drain of the 8-unit output, delivers I_ref/2
    type: signal
    direction: inout
  OUT4:
    description: cascode drain of the 4-unit output, delivers I_ref/4
    type: signal
    direction: inout
  OUT2:
    description: cascode drain of the 2-unit output, delivers I_ref/8
    type: signal
    direction: inout
  OUT1:
    description: cascode drain of the 1-unit output, delivers I_ref/16
    type: signal
    direction: inout
  VDD:
    description: supply, source of the unit stacks and of the bias stack, bulk of every device and the guard ring
    type: power
    direction: inout
    Vmin: 3.3
    Vmax: 3.3

default_conditions:
  vdd:
    description: supply voltage
    display: VDD
    unit: V
    typical: 3.3
  i_ref:
    description: converter reference current, IREF takes all of it and IBIAS one unit (I_ref/16)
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
  bank_p_weight_err:
    display: weight error, nominal
    description: largest |I_k - w_k I_ref/16| over the outputs in 8-bit LSB (195.3 nA), outputs swept from 1.1 V to 1.95 V
    spec:
      weight_err_lsb:
        display: bank_p_weight_err
        unit: LSB
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: bank_p.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, weight_err_lsb, err8, err4, err2, err1]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        enumerate: [-40, 27, 85]

  bank_p_mismatch:
    display: weight error, mismatch
    description: mean + 3 sigma of the weight error over 40 fixed-seed samples at the typical corner
    spec:
      weight_err_lsb_3sigma:
        display: bank_p_mismatch
        unit: LSB
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: bank_p.sch
        format: ascii
        suffix: .data
        spiceinit_path: ../../cace/spiceinit
        variables: [null, weight_err_lsb, err8, err4, err2, err1]
        collate: seed
        script: three_sigma.py
        script_variables: [weight_err_lsb_3sigma]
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
