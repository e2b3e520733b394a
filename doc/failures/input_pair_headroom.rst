Headroom of the input pair
==========================

A pfet_01v8 input pair needs 1.05 to 1.1 V of gate drive at 0.1 to 0.2 uA, which does not fit above an input of about 0.72 V with a 1.7 V supply. The tail device left no room to work.

The pair now uses the kit's low-threshold pfet. Its threshold mismatch coefficient is 10.89 mV um, so each input device grew to about 2000 um2 to hold the offset sigma near 0.5 mV.
