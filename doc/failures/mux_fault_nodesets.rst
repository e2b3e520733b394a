Planted mux fault stopped by its nodesets
=========================================

With mux_bits_swapped applied to a copy of commit c5021b2, trim_steps at tt gave no value: ngspice stopped on a nodeset syntax error at ``xdut.mux1_0``. The patched core does not match its schematic, so extraction keeps only the names that the layout labels, and the ladder taps and the mux nodes carried no label. The fault counted as caught only because the bench could not run.

The layout script now labels each tap on its metal3 riser and each mux cell's output on its metal1 channel track, with the schematic's names (tap0 to tap63, mux1_0 to mux5_1). On a patched copy of the compacted core, trim_steps at tt (``build/runs/fault_mux``) read a largest step of 3.22 mV and a smallest of -1.61 mV, against 1.62 mV and 1.56 mV without the patch.
