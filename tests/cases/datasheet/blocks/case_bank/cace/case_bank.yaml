name: case_bank
description: A two-output mirror bank written for the page generator's tests.
PDK: sky130A

pins:
  IREF:
    description: reference input
    type: signal
    direction: inout
  IBIAS:
    description: cascode bias input
    type: signal
    direction: inout
  OUT2:
    description: output of two units
    type: signal
    direction: inout
  OUT1:
    description: output of one unit
    type: signal
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
