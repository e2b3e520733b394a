Wake time above 25 us in two mismatch samples at ss
====================================================

core_wake on the schematic at commit a9ed226 read 19.3 us at tt, 23.2 us at ss and 16.5 us at ff on the nominal circuit, all within the 25 us of the core_wake row. Over 30 mismatch samples at ss it ranged from 20.1 to 25.3 us, and samples 15 (25.3 us) and 20 (25.1 us) were above 25 us. Over 30 samples at tt it ranged from 16.6 to 23.1 us.

Both slow samples draw a low ib_core from ptat_ref (3.6 nA and 3.8 nA, against 4.3 nA at ss nominal), so the wake time seems to follow the bias current. That cause has not been checked further. The core_wake row is judged on the nominal circuit, so it still passes. The refresh path raises trg at least 30 us after en (wake_before_sample), which covers the slowest sample by 1.19 times.

The device list is held for the layout, so nothing was changed, and the case is open.

Three attempts on the extracted core
------------------------------------

After the larger ib_core of the note on the extracted bias line, the spread over 30 mismatch samples at ss on the extracted core was 16.7 to 34.9 us, with 9 samples over 25 us (``signoff sim signoff/giasr.toml core_wake --corner ss --samples 30`` at the sources of commit 5e03f95).

1. ib_core five times larger with a fifth of the mirror units on the line (commit 5e03f95, the note on the extracted bias line): the nominal circuit met the row, but 9 of 30 samples at ss did not.
2. The PMOS mirror of ptat_ref at W/L 4/16, four times its gate area, and the trip of the start-up's out inverter raised to 0.66 V to 0.77 V, so that a partial kick no longer held out where the loop has no drive: 16.6 to 25.8 us at ss, one sample over 25 us (sample 14, 25.78 us, ib_core 16.7 nA). Same command on those sources, before the lift of d1. The spread of ib_core itself was still 15.9 to 27.7 nA (sigma 3.3 nA).
3. The core's nodes in the slowest sample showed why a low ib_core costs so much. In sleep d1, the gate of the mirror load, leaks down to 0.33 V. At wake M1 alone recharges its gate area, about 2.7 pF, back to 0.81 V, and this took until about 12 us after en in sample 24 on the schematic; while d1 is low the load cannot hold x down, M5 sinks the current that the kick gave out, and out sagged from 1.0 V back to 0.83 V before the loop drove it up. A follower (MDPL and MDPK) now lifts d1 from VDD to within a threshold of the kick's high level while the kick fires and out is low, and the diode-connected load brings it back from above, where it is fast (the commit that adds this attempt to the note). Over 30 samples on the extracted core the wake time is 10.9 to 24.5 us at ss (sample 24, ib_core 15.9 nA), at most 22.9 us at tt and at most 19.9 us at ff, and the nominal circuit reads 13.1, 13.4 and 15.5 us at ss, tt and ff (``signoff sim signoff/giasr.toml core_wake --corner C --samples 30`` for tt, ss and ff on the sources of that commit). The awake current is unchanged, 3.03 uA at ss and 3.64 uA at tt on the nominal circuit.

The third attempt is the fix. The spread now stands as the project row core_wake_mismatch, every one of 30 samples at tt, ss and ff within 25 us. The slowest sample at ss is within 0.55 us of the limit, and in it the start-up kick fires late: pbias slews from VDD on 0.35 uA into the gates of M6, so sense falls only about 5 us after en.
