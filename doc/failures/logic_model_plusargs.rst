Logic bench stopped on a renamed value of the model
====================================================

After the model and the logic bench were merged, ``signoff sim signoff/giasr.toml logic`` stopped with "no tick at 27.0 C (tick 9e-06 s, clk high nan s), the timer stops" and a fatal error in ``model/giasr.sv``. The bench had been written against the first version of the model, which took one clk pulse length, ``+clk_pulse_s``. The model later split it into ``+clk_high_sleep_s`` and ``+clk_high_awake_s``, and a value that is missing stays NaN by design, so the timer could not run.

Fix: ``benches/logic/sequence.args`` gives both clk-high lengths (0.2 us). The same command then printed failures = 0 and unknown_outputs = 0, and the planted fault en_falls_with_trg still gave 8 failures.
