Awake tick bench stuck at its operating point
=============================================

The awake tick bench (osc_awake) gave no clk edge at tt or at ff 70 C. Its supply was a constant source, so the run began from the operating point, and in that solution every oscillator sat with clk at about 0.48 V and its Schmitt trigger balanced. A transient never leaves that state because nothing in it moves.

The bench now ramps the supply and fast from 0 V over 100 us and starts with uic, as the whole-circuit benches do. The oscillators then start on the ramp and the ticks settle well before the measurement window at 420 us.
