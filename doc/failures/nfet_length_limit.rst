Load length beyond the model range
==================================

The first bgr_core schematic gave its amplifier loads an nfet_01v8 length of 60 um. The kit's models stop at 20 um, so the netlist failed to simulate.

Each load is now a stack of three devices of L = 20 um.
