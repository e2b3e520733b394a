Reset input at the slew limit
=============================

The first run of the sequencer through the stock flow (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk`, now `make flow`) reported one max slew violation at the slow corner, on the input buffer of rst_n: 1.50 ns against the Liberty's limit of 1.50 ns.

The constraints set the rst_n port's own transition to 1.5 ns, taken as the slowest edge that the cells characterise. The short wire from the pin to the buffer pushed it just over the limit.

rst_n is now driven by an inv_1, about the size of por's output inverter, whose input has the 1.5 ns edge. The input buffer then sees 0.28 ns at the slow corner, and the run reports no violation.
