Part-select assigns in the gate netlist
=======================================

Yosys wrote assigns of bus slices such as x[2:1] = y[2:1], which the first converter to SPICE rejected.

The converter now expands bus and part-select assigns bit by bit, and its tests cover the case.
