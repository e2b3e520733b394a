Drift of the temperature sweep
==============================

The curve of VREF against temperature for the datasheet, read from ``tempco.txt`` of the clean-clone CI run at commit e4c350f (extracted core, tt), showed a sawtooth: VREF fell by up to 0.9 mV over 10 C to 14 C and snapped back at 18 C, 30 C, 44 C and 56 C. The same sweep on the schematic with half-degree steps jumped at the same temperatures, so the step did not set them. ``core_dc``, an operating point from the powered-up state at each temperature, read 1.2009 V from 16 C to 18.5 C, where the sweep had read 1.2001 V at 17 C.

The ``.dc temp`` sweep starts each point from the last solution, and the core's high-impedance nodes let Newton's method accept a nearby state that is not the one the circuit reaches from power-up. The error grew from point to point until the solution fell back. The box-method figure was hardly moved, because the lowest value is at 70 C, but the curve was wrong.

Fix: ``tempco`` now solves each of the 36 temperatures as its own operating point from the powered-up state there, as ``core_dc`` does, and fails if one does not converge. The curve is smooth, and the figure on the extracted core at tt is 32.48 ppm/C (``signoff sim signoff/giasr.toml tempco --corner tt`` on the sources of commit 177d500 with the new deck), against 32.77 ppm/C from the sweep.
