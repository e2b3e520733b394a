Wake time above 25 us in two mismatch samples at ss
====================================================

core_wake on the schematic at commit a9ed226 read 19.3 us at tt, 23.2 us at ss and 16.5 us at ff on the nominal circuit, all within the 25 us of the core_wake row. Over 30 mismatch samples at ss it ranged from 20.1 to 25.3 us, and samples 15 (25.3 us) and 20 (25.1 us) were above 25 us. Over 30 samples at tt it ranged from 16.6 to 23.1 us.

Both slow samples draw a low ib_core from ptat_ref (3.6 nA and 3.8 nA, against 4.3 nA at ss nominal), so the wake time seems to follow the bias current. That cause has not been checked further. The core_wake row is judged on the nominal circuit, so it still passes. The refresh path raises trg at least 30 us after en (wake_before_sample), which covers the slowest sample by 1.19 times.

The device list is held for the layout, so nothing was changed, and the case is open.
