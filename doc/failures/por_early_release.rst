Early release of por
====================

The first por released rst_n without its delay after a supply dip. The latch of its delay comparator flipped as VDD recovered, before the delay capacitor had charged.

The latch was replaced by a weak feedback limited by the bias current, and a PMOS holds the comparator node high while the supply is below the trip.
