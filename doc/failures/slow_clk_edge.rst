Slow clock edge in sleep
========================

In sleep the clk edges of relax_osc took 6 ns to rise and 28 ns to fall at tt, and up to 52 ns over the corners, against the 1.5 ns transition that the cells' Liberty characterises. The clock driver took its input from the last current-starved stage, whose output moved at the pace of the pulse-width ramp, about 20 mV/us in sleep.

A Schmitt trigger and a buffer now sit between the starved stages and the clock driver. The Schmitt trigger switches regeneratively once its input passes the trip, so the driver sees a sharp edge however slowly the stage before it moves. Its input devices have L = 2, which limits the crossing current while that input creeps. The clk edge in sleep is now 0.29 ns to 0.40 ns over the corners, and the oscillator draws about 1 nA more on average at tt.
