False operating point of one mismatch sample
============================================

In the 270 operating points of core_dc on the schematic, sample 15 at ff and 0 C solves to 1.250 V, while the other 269 lie between 1.184 V and 1.212 V. Its branch currents do not add up at the single pnp, and a transient wake of the same sample settles at 1.196 V, so the operating point looks like a false solution of the solver rather than a state of the circuit. That has not been proven.

The sample stays in the statistic. It raises the standard deviation of its group from about 6 mV to 11.3 mV, and mean minus and plus three sigma still lie within 1.158 V to 1.242 V. The cause is open, and the next step is to find the operating point of that sample by a transient wake in the bench itself.
