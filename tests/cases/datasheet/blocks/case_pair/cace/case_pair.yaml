name: case_pair
description: A unit pair written for the page generator's tests.
PDK: sky130A
