Phase margin lost to the mirror pole
====================================

Over 30 mismatch samples at ff and 0 C, the phase margin of the bandgap loop ranged from 52.9 to 61.8 degrees, and 6 samples were below 55. The six 4/20 devices of the first stage's mirror load put about 3 pF on its mirror node (d1), and that pole sat near the unity-gain frequency.

The load is now built from 1/20 units, four in series, with two such stacks on each side. The narrow units cut the gate capacitance on d1, and the deeper stack keeps the gate area, and so the offset, in bounds. loop was run on the schematic at commit 36dc146 over 30 mismatch samples at each corner and at 0 C and 70 C, starting from the powered-up state. The range of each group is listed below.

======  =====  ===============  ============
corner  temp   range (deg)      worst sample
======  =====  ===============  ============
tt      0 C    64.7 to 69.1     7
tt      70 C   65.1 to 68.3     2
ss      0 C    67.9 to 71.5     7
ss      70 C   67.8 to 70.4     2
ff      0 C    61.3 to 66.4     7
ff      70 C   62.4 to 65.9     2
======  =====  ===============  ============

The worst sample keeps 61.3 degrees at ff and 0 C, 6 degrees above the row. The extracted core has not been run.
