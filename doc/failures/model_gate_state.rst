The model's decks found no operating point with the two-reference supply gate
=============================================================================

The model's decks that start with en and trg high solve their first point by Newton's method from the nodesets of ``benches/core_state.inc`` alone, with gmin and source stepping turned off, because a fallback can land on a state that the circuit never reaches. Those nodesets cover ptat_ref, the core and the hold node, not the supply gate. With the gate's second comparator, its capture latch and its repeat flag, ``signoff sim signoff/giasr.toml model --corner tt`` stopped in awake_op with no operating point at 70 C and 1.7 V, where the comparator's mirror node had run to -124 V, and in sleep_current with none at 0 C.

Fix: ``benches/gate_state.inc`` gives the gate's nodes during a sample with the supply in range (the latches open, the flag clear, the reference at 1.2 V and the comparators' analog nodes near their solved values), and the five decks that start with en and trg high include it after the core's state. awake_op then found every point at tt, with the same vbg and bias currents as before the gate changed, and the model bench at commit a62decb met all its rows at tt, ss and ff.
