Flip-flops upset by loose time-step control
===========================================

In the first whole-circuit runs the sequencer lost its count. The counter stepped from 2 to 4 and skipped 3, so trg rose one tick early or never, and en stayed high for hundreds of microseconds. The same gate netlist gave the right sequence with a 2 ns maximum step, but a 14 ms run cannot afford that step.

A short bench of the sequencer alone, clocked every 2 us, showed the cause. With ngspice's default truncation-error tolerance (trtol = 7) the step across a clock edge was too coarse for the flip-flops' internal nodes. Some flip-flops then captured the next state of the count rather than the present one. With trtol = 1, or with reltol = 1e-5, the count was right at tt, ss and ff, while the step stays long between edges.

trtol = 1 alone was not enough in the whole circuit. Runs of the bias and timing chain with the sequencer showed flip-flops changing state without a clock, in the single short step that follows a 1 us step at the oscillator's edge. With a maximum step of 0.5 us, 0.3 us or 0.1 us the sequence was right, and the step size barely changed the run time. The whole-circuit benches now run with gear integration, reltol = 1e-4, trtol = 1 and a maximum step of 0.2 us, and the line bench with trtol = 1.

An earlier form of the sequencer kept its count in set flip-flops (dfstp_1). At ff 70 C one of them changed state with its clock steady high in a run with a coarse step. The RTL now stores the count and the boot flag inverted where that avoids set flip-flops, so only fast keeps one.
