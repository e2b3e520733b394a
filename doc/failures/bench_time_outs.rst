Whole-circuit benches past their time-outs
==========================================

``.ci/run`` on a clean clone of commit 600391d, with an empty HOME and Debian's python3 first on PATH, was started at 14:44 with ``make dips`` (six jobs) sharing the eight cores. ``signoff/bgr_core.toml`` ended in SIGNOFF PASS within three minutes, and ``make test`` passed 165 tests. In ``signoff/giasr.toml`` three benches ran out of the minutes that the configuration gives them:

- model (10 minutes) at tt, ss and ff, in its held_vref run, after its block runs had taken about nine minutes (sample_step 164 s and sequencer 172 s at tt).
- startup (45 minutes) at tt, ss, ff and at ff with 1.7 V and 70 C. The last progress line of each run's log is at 0.40 ms of simulated time, with en not yet fallen, so each stopped inside the power-up refresh.
- hold (75 minutes) at ff, at 6.1 ms of the 16 ms that it may run.

refresh_period at tt had reached 11.7 ms in 93 minutes when the run was stopped at 96 minutes, because the verdict could no longer be a pass. The locating startup runs of ``make dips`` ran out of the same 45 minutes.

Cause: the whole-circuit runs take far longer than the time-outs were set for. ``signoff sim`` of startup at tt, on the circuit of commit 600391d, with three to seven other runs beside it, ran out of the same 45 minutes with its last progress line at 0.40 ms, so load alone does not explain it. A startup run at tt of the sources of commit ba7466f (whose clean-clone CI took 1307 s in all), run beside it, had not finished either after 29.5 minutes, when it was stopped to free the cores; it was not run to its end.

A scratch copy of the startup deck of commit 600391d, run to 0.7 ms with one thread and the same options, took 2672 s. It took 84,530 time points and 262,253 Newton iterations, about 10 ms of CPU for each iteration, and the points were spread evenly: about 1700 to 3100 in every 20 us from 100 us to 560 us, while the oscillator runs fast and the power-up refresh runs, then 100 in every 20 us, the 0.2 us maximum step. No node forced a burst of tiny steps. The cost is the number of devices: the trim added the ladder's segments, the 64-way mux and its decoder, and the extracted core holds 791 devices against 437 before, so the netlist of the whole circuit has 988 device instances outside the sequencer against 632 at commit ba7466f. The cases that ran out of time are runs whose length is set by the 0.2 us step through whole refresh periods (failure note on flip-flops upset by loose time-step control) and by the power-up refresh, which alone takes about 50 minutes of a shared core: in ``signoff sim`` runs at commit 68a0007 with seven other runs beside them, refresh_period at tt and hold at ff had just passed their power-up refresh after 52 minutes (at 1.3 ms and 1.1 ms), and reached 4.9 ms and 6.1 ms after about 65 minutes. The model bench took 18.2, 12.9 and 12.6 minutes at tt, ss and ff in the same runs. refresh_period ended after 80 minutes and hold at ff after 71 minutes. Later, with six or seven runs at once, startup took 35.6 minutes at tt and 31.8 minutes at ff (two runs each). function_trim_ends at codes -32 and +31, in the same runs, had not reached its first progress line at 0.35 ms after 81 minutes, where the scratch deck at code 0 passed 0.35 ms after about 28 minutes (estimated from its share of the run's time points); why the power-up runs slower at the end codes has not been looked into.

Fix: none of the simulation's cost has been removed yet. The model bench's time-out is now 40 minutes, from its measured time. The time-outs of startup, hold, refresh_period, function_trim_ends and trim_change_in_sleep are raised from the rates above (startup 120, hold 180, refresh_period 180, function_trim_ends 120 and trim_change_in_sleep 150 minutes), and no complete sign-off has yet run with them. A CI of about two hours is far from the 25 minutes that the trim's issue asks for, and ci_wall_time stays in the pending list. One way to cut the cost has not been tried: a longer maximum step between refreshes with the sequence check kept, which a maximum step of 1 us through the whole run did not pass.
