Bias line coupled to the amplifier output
=========================================

The first extracted core gave a phase margin of 53.97 deg at ff, against 56.95 deg for the schematic. The loop bench was run again on the extracted netlist with the wiring capacitors of one net at a time taken out. Taking out those of ib_core alone gave 56.60 deg. In the gate channel above the output-stage row, the ib_core track ran beside the out track for about 50 um, 4.2 fF in all. ib_core is the node of the 5 nA bias diode, at megohms, so out could drive it and move the tail and output-stage currents.

The out track is now the one next to that row and ib_core the farthest from it in both of the row's channels, with no signal track beside ib_core. The extracted core gives 56.03 deg at ff.
