Miller capacitor riser on the ve8 riser
=======================================

When the Miller capacitor grew from 16 um to 20 um, its outline grew by 2 um on each side and the generator's bottom-plate strip moved 4 um to the right. The metal4 riser that takes that strip up to the xc track of the band then lay on the metal4 riser that brings ve8 down from the pnp array, 0.63 um apart from centre to centre. LVS reported xc and ve8 as one net, with the capacitor's bottom plate, Q2 to Q9 and both resistor ends on it.

The capacitor now starts 3 um further right, which leaves 2.4 um between the two risers. The top-plate riser stays clear of the va riser as well.
