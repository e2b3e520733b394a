Positive feedback in the core loop
==================================

The first bgr_core had its amplifier inputs swapped. The loop was positive, and the core latched with out at 0.4 V.

vb (the PTAT branch) now drives the diode side of the load mirror and va (the single pnp) the output side, which makes the loop negative.
