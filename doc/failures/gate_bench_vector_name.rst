Supply gate bench read its own figure as the latched output
===========================================================

When the supply gate got its latched output, the first copy of ``benches/supply_gate.sp`` named the output's net ``latched`` and read it as ``v(latched)``. The deck already sets a figure with ``let latched``, and from that line on ngspice took ``v(latched)`` for that figure, a constant 1. The share of the supply that the new check read was therefore 1 / 1.8 at every point, and the figure reported read 0 at tt while the output was right.

Fix: the bench names the net ``latch_out``. ``signoff sim signoff/giasr.toml supply_gate --corner tt`` then read the output below 0.001 of the supply until the gate blocked and above 0.999 after it, at 0 C and 70 C, and the gate's sleep current was unchanged at 32.2 pA and 42.2 pA.
