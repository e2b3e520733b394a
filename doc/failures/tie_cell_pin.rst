Tie cell with an open pin
=========================

The constant input of the reset synchroniser maps to one conb_1 cell, whose LO output is left open. The first converter to SPICE failed on the unconnected pin.

The converter now reads pin directions from the Liberty file. It gives an open output a node of its own and still fails on an open input.
