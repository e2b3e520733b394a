Start-up firing after an overshoot
==================================

After an overshoot at wake, the slew also starved out of current, and the level-sensitive start-up fired again and prolonged the settling.

The start-up is now allowed only while out is below about 0.6 V, which a running core never reaches.
