name: case_pair
description: A unit pair written for the CACE smoke tests.
PDK: sky130A
cace_format: 5.2

parameters:
  magic_drc:
    display: Magic DRC
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        gds_flatten: true

  c_ratio_sigma:
    display: ratio error, mismatch
    spec:
      ratio_sigma:
        unit: '%'
        maximum:
          value: 0.3
    tool:
      ngspice:
        template: pair_c.sch
        collate: seed
        script: mismatch.py
    conditions:
      mismatch:
        typical: 1

  c_ratio_mean:
    display: ratio error, nominal
    spec:
      ratio_err:
        unit: '%'
        minimum:
          value: -0.1
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: pair_c.sch
    conditions:
      corner:
        enumerate: [tt, ss]
