Operating point of the sleeping core
====================================

The first model bench read the hold node's leakage and the sleep currents from an operating point of the whole sample path with en low, started from the nodesets of the powered-up state. At tt it converged only through gmin stepping, and at ss and 0 C (`signoff sim signoff/giasr.toml model --corner ss`) Newton's method, gmin stepping and source stepping all failed. The nodesets describe the core with en high, and with en low vbg floats between the off output stage and the open divider foot, so the solver starts far from the answer.

The leakage is now an operating point of hold_switch and its load alone, with the switch open, its core side at 0 V and the hold node held at 1.2 V. That is the state that the leakage replica copies, and it gives more leakage than a real hold, in which vbg decays from 1.2 V over milliseconds. The sleep currents of the blocks are read from a transient of their own, from 0.5 ms to 1 ms after en falls, because 12 us after en falls the core and the supply gate still drew about 19 nA more than when settled at tt (59 nA against 40 nA).
