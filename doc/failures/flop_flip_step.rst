Flip-flops upset by loose time-step control
===========================================

In the first whole-circuit runs the sequencer lost its count. The counter stepped from 2 to 4 and skipped 3, so trg rose one tick early or never, and en stayed high for hundreds of microseconds. The same gate netlist gave the right sequence with a 2 ns maximum step, but a 14 ms run cannot afford that step.

A short bench of the sequencer alone, clocked every 2 us, showed the cause. With ngspice's default truncation-error tolerance (trtol = 7) the step across a clock edge was too coarse for the flip-flops' internal nodes. Some flip-flops then captured the next state of the count rather than the present one. With trtol = 1, or with reltol = 1e-5, the count was right at tt, ss and ff, while the step stays long between edges.

trtol = 1 alone was not enough in the whole circuit. There the clk pulse of relax_osc was only about 20 ns wide while awake, and in the step that crossed it the flip-flops saw only part of the pulse. Runs of the bias and timing chain with the sequencer showed flip-flops changing state with no visible clock, about one tick after the release of reset.

relax_osc now has about 50 fF of MIM capacitance on the node that sets its pulse width, which stretches the awake pulse to about 0.11 us. The whole-circuit benches run with gear integration, reltol = 1e-4, trtol = 1 and a maximum step of 0.2 us, with which the power-up and ordinary sequences were right at tt and ff in runs of 1.2 ms. A maximum step of 1 us still fails in the timing chain, so the step limit is needed as well. The KLU solver gave the same sequence and cut the run time by about a third.

An earlier form of the sequencer kept its count in set flip-flops (dfstp_1). At ff 70 C one of them changed state with its clock steady high in a run with a coarse step. The RTL now stores the count and the boot flag inverted where that avoids set flip-flops, so only fast keeps one.

Longer whole-circuit runs at reltol = 1e-4 later showed count flip-flops changing state in the middle of a clk pulse again. The whole-circuit benches (startup, hold, refresh_period and dip) now run at reltol = 1e-5 with the same trtol and maximum step, which costs about 1.4 times the run time. To keep that affordable, startup, hold and refresh_period stop 20 us after en has fallen for the last refresh that their figures need.

To bring CI within its 30 minutes, refresh_period was run again with a maximum step of 1 us at reltol = 1e-5 (``signoff sim signoff/giasr.toml refresh_period --corner tt`` on a scratch copy of the sources of commit f3e8d9b, with ``make dips`` sharing the cores). It took 18 minutes, and the sequence check failed, because en changed at 552.9 us with no clk edge in the 0.5 us before it. The step limit stays at 0.2 us.
