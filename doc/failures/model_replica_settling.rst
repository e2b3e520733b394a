Timer runs from a supply ramp read an unsettled replica
=======================================================

The first timer deck of the model bench started from 0 V with a 100 us supply ramp and read the sleep ticks from 0.5 ms on. With the replica's output mirror drawn ten times too wide, `signoff sim signoff/giasr.toml model --corner ff` on a patched copy stopped with one clk rise where three were expected at 70 C. The operating point gave 4.9 nA of ib_osc and ileak there, but the oscillator ticked at about 180 us where 4.9 nA gives about 125 us. The replica's diode node is charged by the off-current of the replica itself, a few picoamperes when cold, so it settles over milliseconds, and the ptat_ref outputs were still settling too. At tt and 27 C on the nominal circuit the sleep tick read 1006 us from the ramp and 931 us from the operating point.

The timer deck now starts from the operating point, with the bias reference's nodesets of the powered-up state and the timing capacitor held empty, and runs the sleep ticks first. Each temperature takes about 7 s in place of 40 s.
