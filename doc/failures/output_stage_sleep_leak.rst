Leakage of the output stage in sleep
====================================

The source device of the amplifier's output stage leaked while en was low and held out at 0.35 V.

Its gate is now pulled to VDD while en is low.
