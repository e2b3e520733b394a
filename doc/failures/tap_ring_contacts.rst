Contacts of abutted tap rings
=============================

The first amplifier rows placed each device's tap ring on its neighbour's, so that the two rings shared one column. The kit's generator does not line up the contacts of two rings, and KLayout and Magic both found 47 contact pairs closer than 0.17 um (licon.2).

The devices of a row now stand 0.8 um apart. A strip of li joins the two ring columns at the bottom of each gap, and the body tap to the row's rail sits in the middle of the gap.
