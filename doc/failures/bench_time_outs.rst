Whole-circuit benches past their time-outs
==========================================

``.ci/run`` on a clean clone of commit 600391d, with an empty HOME and Debian's python3 first on PATH, was started at 14:44 with ``make dips`` (six jobs) sharing the eight cores. ``signoff/bgr_core.toml`` ended in SIGNOFF PASS within three minutes, and ``make test`` passed 165 tests. In ``signoff/giasr.toml`` three benches ran out of the minutes that the configuration gives them:

- model (10 minutes) at tt, ss and ff, in its held_vref run, after its block runs had taken about nine minutes (sample_step 164 s and sequencer 172 s at tt).
- startup (45 minutes) at tt, ss, ff and at ff with 1.7 V and 70 C. The last progress line of each run's log is at 0.40 ms of simulated time, with en not yet fallen, so each stopped inside the power-up refresh.
- hold (75 minutes) at ff, at 6.1 ms of the 16 ms that it may run.

refresh_period at tt had reached 11.7 ms in 93 minutes when the run was stopped at 96 minutes, because the verdict could no longer be a pass. The locating startup runs of ``make dips`` ran out of the same 45 minutes.

Cause: the whole-circuit runs take far longer than the time-outs were set for. ``signoff sim`` of startup at tt, on the circuit of commit 600391d, with three to seven other runs beside it, ran out of the same 45 minutes with its last progress line at 0.40 ms, so load alone does not explain it. A startup run at tt of the sources of commit ba7466f (whose clean-clone CI took 1307 s in all), run beside it, had not finished either after 29.5 minutes, when it was stopped to free the cores; it was not run to its end.

A scratch copy of the startup deck of commit 600391d, run to 0.7 ms with one thread and the same options, took 2672 s. It took 84,530 time points and 262,253 Newton iterations, about 10 ms of CPU for each iteration, and the points were spread evenly: about 1700 to 3100 in every 20 us from 100 us to 560 us, while the oscillator runs fast and the power-up refresh runs, then 100 in every 20 us, the 0.2 us maximum step. No node forced a burst of tiny steps. The cost is the number of devices: the trim added the ladder's segments, the 64-way mux and its decoder, and the extracted core holds 791 devices against 437 before, so the netlist of the whole circuit has 988 device instances outside the sequencer against 632 at commit ba7466f. The cases that ran out of time are runs whose length is set by the 0.2 us step through whole refresh periods (failure note on flip-flops upset by loose time-step control) and by the power-up refresh, which alone takes about 50 minutes of a shared core: in ``signoff sim`` runs at commit 68a0007 with seven other runs beside them, refresh_period at tt and hold at ff had just passed their power-up refresh after 52 minutes (at 1.3 ms and 1.1 ms), and reached 4.9 ms and 6.1 ms after about 65 minutes. The model bench took 18.2, 12.9 and 12.6 minutes at tt, ss and ff in the same runs. refresh_period ended after 80 minutes and hold at ff after 71 minutes. Later, with six or seven runs at once, startup took 35.6 minutes at tt and 31.8 minutes at ff (two runs each). function_trim_ends at codes -32 and +31, in the same runs, had not reached its first progress line at 0.35 ms after 81 minutes, where the scratch deck at code 0 passed 0.35 ms after about 28 minutes (estimated from its share of the run's time points); why the power-up runs slower at the end codes has not been looked into.

Fix, first part: the model bench's time-out became 40 minutes, from its measured time, and the time-outs of startup, hold, refresh_period, function_trim_ends and trim_change_in_sleep were raised from the rates above (startup 120, hold 180, refresh_period 180, function_trim_ends 120 and trim_change_in_sleep 150 minutes). The CI of commit edf3e16, the first with these time-outs, did not end within the two hours that CI is given.

Fix, second part, from scratch runs on the sources of commit edf3e16 and from ``signoff sim`` on the sources of commit a7db2c6, which carries the fix:

- function_trim_ends and trim_change_in_sleep were slow because of how their decks drove the trim pins, not because of the end codes (failure note on the trim pins' zero-volt source). Their decks now drive the pins as the other trim benches do.
- In that CI the whole-circuit runs of the trim started about 70 minutes in: ``signoff run`` starts the runs in the order of the rows, and their rows stood last. They now stand first among the project's rows, with function_fast_low_supply, so that every run from power-up starts within the first minutes.
- The model bench runs its independent ngspice decks four at a time, each on one thread in a folder of its own. At tt it took 3.5 minutes beside six other runs, against 12.6 to 18.2 minutes a corner before, with the same figures. This also shortens the planted fault replica_mirror_wide, which runs the model at every corner again. Its time-out is now 20 minutes.

Two cuts were tried and dropped, both because they loosen the time-step control that keeps the flip-flops right (failure note on flip-flops upset by loose time-step control):

- chgtol = 1e-12, which loosens the truncation error check on small nodes alone, cut the Newton iterations to about a half in a scratch run to 0.14 ms, but startup at tt and hold at ff then failed their sequence check (en changed at 477.7 us and 363.5 us with no clk edge before it).
- A maximum step of 1 us, with the other options kept, gave the right sequence and the same figures in startup at tt (0.480 ms, 1.2043 V, 34 minutes) and at tt, 1.7 V and 70 C, where it saves nothing, because startup is awake for most of its run. hold at ff was stopped at 2.3 ms, before its end, to free a core. A maximum step of 1 us had failed the sequence check of refresh_period before, so the step stays at 0.2 us.

Startup itself costs what it did. In the scratch startup run to 0.7 ms above, about 60 % of the time points fell between 80 us and 400 us, while the oscillator ran on awake ticks in reset before the power-on reset released, and each clk pulse took about 850 time points, or about 2,600 Newton iterations at 7 to 10 ms each (``rusage`` of a 30 us scratch run put three quarters of that in loading the devices: the sequencer's 508 transistors, the core's 389 and about 160 more). The 25 minutes that CI is aimed at stays out of reach with nine runs of the whole circuit from power-up in the sign-off, and ci_wall_time stays in the pending list. ``.ci/run`` on a clean clone of commit 7e52acb, with nothing else running, took 4502 s and ended with both configurations in SIGNOFF PASS. For the first 40 minutes of that run the eight runs from power-up held all eight cores, and the short runs waited for them.
