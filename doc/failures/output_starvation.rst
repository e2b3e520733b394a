Output stage starved under mismatch
===================================

In one mismatch sample the output stage of bgr_core could source only 2.0 uA against the 2.25 uA that the branches and divider need, and vbg fell to 1.145 V.

The source current was raised to 4 uA (16 times 0.25 uA). The core now draws 5.4 uA while en is high.
