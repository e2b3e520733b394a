Chain end shorted through a strap of the other chain
====================================================

The first extraction of the core gave one unit from vb to va and the rest of both Rtop chains in a loop on vb. The last unit of the PTAT-branch Rtop (band 1) was brought out of its head on metal1, and on its way it crossed the band 0 strap that joins the last two units of the other Rtop chain at the same end of the row.

A chain end in band 1 now leaves its head on metal2, except the two ends of Rptat, which lie under the long metal2 straps that carry both Rtop chains over the Rptat units and therefore keep to metal1. The planted layout fault swaps the first Rptat end to metal2, and LVS catches it.
