False operating point of one mismatch sample
============================================

In the 270 operating points of core_dc on the schematic, sample 15 at ff and 0 C solved to 1.250 V, while the other 269 lay between 1.184 V and 1.212 V. Its log showed that gmin and source stepping had failed and that ngspice had taken its transient fallback (``Note: Transient op started``). That fallback runs the circuit for 10 us from the solver's last guess, so the point it leaves need not be a state of the circuit. A transient wake of the same sample settled at 1.196 V. loop, amp_offset and tempco started from the same kind of operating point.

core_dc, amp_offset, loop and tempco now start from the powered-up state. ``benches/core_state.inc`` sets a nodeset on the nodes of the core, the bias reference and the hold switch (all but the resistor taps), taken from a transient power-up of the nominal circuit at each corner and at 0 C, 27 C and 70 C, and interpolated to the run temperature. Every sample starts from the same nodesets, and Newton's method alone then finds its own operating point. The decks turn off gmin stepping, source stepping and the transient fallback with ``optran 1 0 0 0 0 0``, and a run whose operating point fails prints an error and exits with a non-zero status, so it is never read as a figure.

Note that ``optran`` must come after the ``reset`` that applies the run temperature. ``reset`` reloads the circuit and restores the default stepping counts, so an ``optran`` placed before it leaves gmin and source stepping on. After you change the core or the bias reference, run ``python3 benches/core_state.py`` to write the nodesets again.

With the nodesets regenerated for the core at commit 36dc146, core_dc solved all 270 operating points (tt, ss and ff, at 0 C, 27 C and 70 C, 30 samples each) by Newton's method alone. Sample 15 at ff and 0 C now reads 1.1967 V, and that group spans 1.1850 V to 1.2068 V with a standard deviation of 4.7 mV.

The nodesets are taken at the corner supplies. Far from them, Newton's method can fail: core_dc at ff and 0 C found no operating point between 1.325 V and 1.36 V, although it did at 1.3 V and 1.375 V. Such a run exits with its error and gives no figure.
