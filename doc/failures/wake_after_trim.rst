Wake time over 25 us after the trim ladder
===========================================

Once the trim ladder and the tap mux were added to bgr_core, core_wake_mismatch failed at ss on the extracted core. The nominal circuit read 19.2 us, and the 30 mismatch samples ranged from 17.3 to 30.5 us with 6 of them over the 25 us limit (samples 20, 14, 24, 5, 29 and 21). The run was ``signoff sim signoff/giasr.toml core_wake --corner ss --samples 30 -j 3`` at commit 200a367. On the schematic at ss the nominal wake time had risen from 13.2 us to 19.4 us with the trim commit 34fa650, and the loop's phase margin at ss from 69.1 deg to 63.7 deg, with a pole at the input pair's gate near 305 kHz and one at the mux near 828 kHz. The first attempts took the lag of vb behind the tap mux for the cause:

1. Mux switches four times wider: 19.95 us nominal at ss on the schematic, no gain. With the mux bypassed, as a diagnostic only, it read 17.5 us.
2. The Miller capacitor at 25 um by 25 um: 21.3 us, worse. PUSH_UNITS at 4: 19.4 us. OUTPUT_UNITS at 24: 18.9 us.
3. Tail current of 6 units in place of 5, with the 1.5/15 load: on the extracted core the worst of 30 samples at ss fell to 25.76 us (one over the limit), but loop_mismatch fell to 54.6 deg at ff and 70 C and phase_margin at ff to 58.5 deg, so it was not kept. Tails of 4 and 7 units gave 21.2 us and 18.8 us nominal on the schematic.

None of these reached the cause below.

Cause
-----

The waveforms were read from scratch copies of the sample decks that also wrote out, va, vb, x, d1, sense, kick and low. The four slowest samples (20, 14, 24 and 5) fail in the same way, and the fault is not the lag of vb:

1. About 2.5 us after en rises, pbias has fallen and M6 lifts out to 0.7 V, past the trip of the out inverter, before sense has fallen. Since low goes to 0 V, the kick and the d1 lift are disarmed and neither one fires.
2. d1 is still charging through M1 alone and sits 0.08 V under its operating level (0.65 V against 0.73 V in sample 20). The 1.5/15 load is therefore too weak to hold x down, x rises to 0.55 V and M5 pulls out back to 0.57 V.
3. out is now below the trip again, but the output stage is not starved, so sense stays near 0.66 V and the kick fires only weakly or not at all. Near 0.6 V the pnps barely conduct, va and vb differ by only 10 mV to 15 mV, and out creeps up at 30 mV/us for about 10 us.

vb followed tap32 within 1 mV during the creep, so the mux tree does not hold it back.

Fix
---

The d1 lift now depends on en and low alone. MDPL (gate low) is unchanged, and MDPK takes en as its gate in place of kick, so d1 is lifted from the moment en rises until out passes the trip. en keeps the lift off in sleep, where low sits high.

A lift through MDPK at 0.42/1 holds d1 at 0.86 V at ss. The 1.5/15 load brings d1 back from there slowly, because it carries only about twice its operating current 0.1 V above its own level. x then stays low for about 3 us after out passes the trip, and out overshoots while vb still lags va. With that device the nominal circuit at ss overshot to 1.49 V and read 20.5 us, and the samples ranged from 18.2 to 25.3 us with one over the limit (sample 15). MDPK at 0.42/8 leaves d1 near 0.81 V, which removes most of that overshoot. The layout draws MDPK at its new length in the first amplifier row.

In the awake state MDPK is on and MDPL is off, so d1_up follows d1. At ff and 27 C the nominal VREF at code 0 moved by 0.07 mV. core_state.py no longer counts d1_up among the floating nodes.

Results
-------

The figures come from the sources of the commit that adds this note. Every run used the extracted core and the sign-off's own seeds.

================================  ===============================================================================  ===============================================
Row                               Command                                                                          Result
================================  ===============================================================================  ===============================================
core_wake_mismatch, ss            ``signoff sim signoff/giasr.toml core_wake --corner ss --samples 30 -j 2``       16.9 to 21.8 us, none over 25 us (sample 15)
core_wake, ss nominal             same run                                                                         19.9 us
core_wake_mismatch, ff            ``signoff sim signoff/giasr.toml core_wake --corner ff --samples 30 -j 3``       13.5 to 18.9 us, none over 25 us (sample 15)
core_wake_mismatch, tt            ``signoff sim signoff/giasr.toml core_wake --corner tt --samples 30 -j 3``       13.7 to 21.1 us, none over 25 us (sample 24)
core_awake_current, tt            ``signoff sim signoff/giasr.toml core_wake --corner tt --samples 0``             3.53 uA
phase_margin                      ``signoff sim signoff/giasr.toml loop --samples 0 -j 3``                         61.4 to 64.3 deg, lowest at ff
loop_trim_ends                    same run                                                                         59.2 to 66.8 deg, lowest at ff, code -32, 70 C
loop_mismatch, ff at 0 and 70 C   ``signoff sim signoff/giasr.toml loop --corner ff --samples 30 -j 3``            57.8 to 68.2 deg, lowest at 70 C (sample 2)
trim_accuracy, ff                 ``signoff sim signoff/giasr.toml trim --corner ff --samples 30 -j 3``            0.72 to 3.20 mV (sample 15)
trim_code_inside, ff              same run                                                                         codes -7 to 4
bgr_core layout                   ``signoff run signoff/bgr_core.toml``                                            SIGNOFF PASS, 84,076 um2
================================  ===============================================================================  ===============================================

The stretch row trim_accuracy_tight reads 3.20 mV at ff (sample 15), over its 3 mV. It gates nothing and was already missed before the change. The trim decks of the same run with the core extracted at commit 200a367 read at most 3.77 mV, with 2 samples over 3 mV. Note that a new extraction orders the devices differently, so a sample of the same seed draws different mismatch, and sample numbers cannot be compared across layouts.
