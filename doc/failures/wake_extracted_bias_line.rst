Wake time over 25 us on the extracted core
==========================================

With bgr_core taken from its layout, core_wake read 24.8 us at tt, 30.0 us at ss and 23.0 us at ff (``signoff sim signoff/giasr.toml core_wake`` at commit 197b319), against 23.7 us at ss on the schematic. The crossing runs at that commit missed the row at ss and at ss with low resistance and capacitance.

A scratch copy of the ss run that wrote the core's nodes showed the cause. When en rises, the tail switch joins the mirror drains, which sat at VDD, to the tail of the input pair, and the ib_core gate line dips by 33 mV on the schematic and 51 mV on the extracted core. The 5 nA diode then recharges the line through 26 tail units and 5 auxiliary units with a time constant near 5 us, and vbg overshoots by 19 mV and follows the line back. Tries on the same scratch copy, each one run at ss on the extracted core:

- Miller capacitor at 0.7 and 0.5 of its area: 27.5 us and 28.1 us.
- Tail current 1.5 times larger (more units on the line): 32.5 us.
- One diode unit in place of the stack of four: the operating point fell back to ngspice's transient start.
- ib_core five times larger (26 nA at tt) with 5 tail units and 1 auxiliary unit, so that the tail and load bias currents stay the same and the line carries a fifth of its gate: 20.9 us.

The last is the fix. MCORE in ptat_ref has five fingers of MN1, bgr_core has 5 tail units and 1 auxiliary unit, and the supply gate's copy of the line is scaled down by five. The ib_core sink adds about 21 nA to the sleep current at tt. After the fix core_wake reads 19.5 us at tt, 21.5 us at ss and 20.6 us at ff on the extracted core, the loop keeps 65.3, 67.9 and 62.1 degrees, and ptat_startup reads 308, 367 and 234 us (``signoff sim`` at tt, ss and ff before the fix was committed, with the same sources as the commit that carries this note).

Over 30 mismatch samples at ss the wake time still ranges from 16.7 to 34.9 us, and 9 samples are over 25 us; the slow samples draw the least ib_core (12.6 to 19 nA against 21.7 nA nominal). The core_wake row is judged on the nominal circuit, and the spread stood in the pending list as core_wake_mismatch until the lift of d1 at wake mended it (failure note on the wake-time spread).
