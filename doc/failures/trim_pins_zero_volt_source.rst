Whole-circuit trim runs slowed by the trim pins' zero-volt source
=================================================================

function_trim_ends (codes -32 and +31) and trim_change_in_sleep took several times as long as startup, although each is a startup run at a trim code: at commit 68a0007 function_trim_ends had not reached 0.35 ms after 81 minutes, and trim_change_in_sleep had reached 0.57 ms after about 118 minutes, where startup at tt ended at 1.6 ms in 36 minutes. The CI of commit edf3e16 did not end within its two hours. What it printed stops after signoff/bgr_core.toml, so which of its runs were still going is not known, but at those rates these two, which started last, needed well over the two hours.

Their decks drove the trim pins from six voltage-controlled sources that sensed a node trim_supply, tied to the ramp's source node by a zero-volt source (``Vtrim_supply trim_supply vsrc 0``). Scratch copies of the startup deck at tt, run to 0.14 ms with one thread each, three to eight at once, at commit edf3e16:

- trim pins on VSS, as in startup: 20,291 time points, 63,686 Newton iterations, 445 s;
- code 0 through the zero-volt source on the ramp node: 20,861 points and 112,838 iterations, 792 s;
- code +31 the same way: not ended after 37 minutes, when it was stopped;
- code +31 with literal gains, the same way: not ended after 22 minutes, when it was stopped;
- code +31 with the zero-volt source on vdd: not ended after 10 minutes, when it was stopped;
- code +31 with the sources sensing vdd directly, no zero-volt source: 63,814 iterations, 452 s;
- every pin through 1 kohm to VSS: 63,669 iterations, 458 s.

So the time points were the same and the Newton iterations nearly doubled whenever the pins' sources sensed a node that only the zero-volt source drove. Why ngspice converges so much more slowly with that node has not been looked into.

Fix: ``benches/trim_code.inc`` now senses vdd_source, the bench's supply before its package resistance, and no bench has the zero-volt source. function_trim_ends and trim_change_in_sleep name their ramp's source node vdd_source, as the trim, trim_steps and loop benches already did. The pins carry the same levels as before.
