Divider top on the ring of the divider bottom
=============================================

The first DRC of the compacted core found 107 licon.2 and 120 mcon.2 errors along one line at y = 209.7 um. The divider top stood 5 um above the units of the divider bottom, and each array's guard ring lies 3 um out from its units, so the two rings overlapped and their contacts came too close. Once the top moved, one met1.2 error remained: the via that takes ve8 out below the pnp array's ring lay 0.1 um from the metal1 of the divider top's ring.

The divider top now sits 8 um above the divider bottom's units, which leaves 2 um between the two rings, and the pnp array sits 8 um above the divider top's units, so that its exit via clears that ring.
