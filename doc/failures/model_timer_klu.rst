Time step too small with KLU in the model's block runs
======================================================

Run by hand with ngspice at tt, the timer deck of the model bench (ptat_ref, leak_replica, relax_osc and por) stopped with "Timestep too small" at 87.5 us, while por released during the 100 us supply ramp, and at ss the sample step deck stopped in the same way at the fall of trg once each block's supply was read through its own 0 V source. Both runs used KLU. Without por, or without KLU, the same decks ran through.

Both decks now use ngspice's default sparse solver. The sample step deck takes about 28 s in place of 14 s.
