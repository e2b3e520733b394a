Oscillator lock-up at high leakage
==================================

With 90 nA of ileak forced at ff, the oscillator stopped. The loop settled with clk half on, where the reset device sank exactly the charge current.

The hysteresis feedback is now taken from clk, after all the gain of the chain, and is 40 times the comparator bias. The loop can no longer rest between its two states.
