Operating point lost at the end codes
=====================================

With the powered-up state regenerated for the core with its trim ladder, loop at tt and 27 C with code -32 found no operating point (``DC solution failed`` with gmin stepping, source stepping and the transient fallback off). The state is taken at code 0, where every trim pin is low, so its nodesets held the outputs of the six trim inverters (trimb0 to trimb5) at the supply. At code -32 trim5 is high and trimb5 must be low, and Newton's method did not recover from that start.

``benches/core_state.py`` now leaves trimb0 to trimb5 without a nodeset, and the inverters settle from their driven inputs. The ladder taps, the mux nodes and vb keep their nodesets, because the loop holds the selected tap at the single pnp's emitter voltage, so every tap moves by a few millivolts between codes. loop at tt then solved at codes -32 and +31 at 0 C and 70 C, and trim_steps solved all 64 codes at tt, ss and ff.

Note that ngspice must run in its ``hsa`` compatibility mode to match the sign-off runs. The same loop deck run by hand without it read 57.5 degrees at code 0 against 64.1 degrees in ``signoff sim``. Put ``set ngbehavior=hsa`` in the ``.spiceinit`` of any folder in which you rerun a sign-off deck by hand.
