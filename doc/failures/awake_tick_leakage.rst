Awake tick shortened by the sleep currents
==========================================

Once the awake tick bench ran, the oscillator with 90 nA forced on ileak gave a 5.84 us awake tick at ff 70 C, against the 6 us minimum. The ticks with ileak at zero and at the replica's value were 6.23 us. The ramp itself is steered while fast is high, but the comparator's bias diode still took the copies of ib_osc and ileak as well as the ib_fast copy. A large ileak therefore sped up the comparator and shortened every awake tick.

A PMOS switch (MBS) now sits in the output branch of the ib_osc and ileak copies and opens while fast is high, so the comparator runs on the ib_fast copy alone when awake. At ff 70 C all three ticks are now 7.50 us, and at tt they are 9.30 us. The ib_osc copy had been shortening the ticks at ff 70 C too, which is why the tick with no leakage also grew.
