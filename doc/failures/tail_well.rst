Slow tail at wake
=================

The input pair first had its well tied to the tail node. The well capacitance held the tail back for microseconds at each wake.

The well now goes to VDD.
