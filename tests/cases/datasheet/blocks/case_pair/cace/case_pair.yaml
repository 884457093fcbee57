name: case_pair
description: A unit pair written for the page generator's tests.
PDK: sky130A

pins:
  IN:
    description: input unit drain and shared gate
    type: signal
    direction: inout
  OUT:
    description: output unit drain
    type: signal
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
