Crossings
=========

Each block's shortest bench runs once at the crossings of the specification's ranges that the sign-off
corners leave out, and the whole circuit runs once fast and hot at low supply. The rows are judged by
``signoff sim`` without mismatch samples (``--samples 0``), with every row at every crossing corner,
on the schematics of every block but bgr_core, which is extracted from its layout (capacitance only).

These tables were written by ``make crossings`` (``scripts/crossings.py``) at commit f3e8d9b.

Corners
-------

- ``ss``: slow and cold: ss, 1.7 V, 0 C, high res and cap (the ss sign-off corner)
- ``ff_hot_low``: fast and hot at low supply: ff, 1.7 V, 70 C, low res and cap
- ``ss_low_rc``: passives against transistors: ss, 1.7 V, 0 C, low res and cap
- ``ff_high_rc``: passives against transistors: ff, 1.9 V, 70 C, high res and cap

Blocks
------

Benches: ptat_start, ptat_temp, por_trip, osc_edge, osc_awake, supply_gate, core_dc, loop, core_wake, core_empty_hold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - phase margin of the bandgap loop with the hold switch closed (extracted core)
     - at least 55
     - 62.535
     - deg
     - ff_hot_low
     - 62.535
     - 67.975
     - met on the schematic
   * - PTAT reference current within 10 % of its final value after a 100 us supply ramp
     - at most 500
     - 414.58
     - us
     - ss
     - 275.77
     - 414.58
     - met on the schematic
   * - bandgap core output within 0.5 mV of its final value after EN rises
     - at most 25
     - 20.125
     - us
     - ff_high_rc
     - 13.108
     - 20.125
     - met on the schematic
   * - the gate keeps the hold switch open from its threshold down to 1.15 V, below the lowest por trip
     - at least 1
     - 1
     - 
     - ss temp=0
     - 1
     - 1
     - met on the schematic
   * - the hold switch stays open after the supply returns, until en falls
     - at least 1
     - 1
     - 
     - ss temp=0
     - 1
     - 1
     - met on the schematic
   * - supply current of the nominal core while en is high, the 4 uA of the current budget
     - at most 4
     - 4.3704
     - uA
     - ff_hot_low
     - 3.0325
     - 4.3704
     - missed on the schematic
   * - error of the power-up sample onto an empty hold node, taken 30 us after en for 48 us, the shortest wake and trg that the awake tick allows
     - at least -2, at most 2
     - -0.056
     - mV
     - ff_high_rc
     - -0.056
     - -0.008
     - met on the schematic
   * - clk edge of relax_osc in sleep, 10 % to 90 %, worst of rise and fall, within the transition that the cells' Liberty characterises
     - at most 1.5
     - 0.40183
     - ns
     - ss
     - 0.28601
     - 0.40183
     - met on the schematic
   * - ib_osc at 70 C over ib_osc at 0 C: the refresh timer's floor current rises with temperature
     - at least 1
     - 1.2946
     - 
     - ss
     - 1.2946
     - 1.3196
     - met on the schematic
   * - shortest awake tick of relax_osc with ileak at zero, at the replica's value and forced to 90 nA
     - at least 6
     - 7.1744
     - us
     - ff_hot_low
     - 7.1744
     - 10.704
     - met on the schematic

Printed figures:

::

   loop ss: ugf_hz=40730, phase_at_ugf=-112.03, pm_deg=67.975, ugf_khz=40.73, dc_gain_db=52.799
   loop ff_hot_low: ugf_hz=56138, phase_at_ugf=-117.46, pm_deg=62.535, ugf_khz=56.138, dc_gain_db=49.921
   loop ss_low_rc: ugf_hz=47705, phase_at_ugf=-114.85, pm_deg=65.154, ugf_khz=47.705, dc_gain_db=47.962
   loop ff_high_rc: ugf_hz=50925, phase_at_ugf=-114.91, pm_deg=65.089, ugf_khz=50.925, dc_gain_db=55.673
   ptat_start ss: t_last=0.00041458, t_start_us=414.58, icore_na=21.699
   ptat_start ff_hot_low: t_last=0.00029498, t_start_us=294.98, icore_na=28.553
   ptat_start ss_low_rc: t_last=0.00027986, t_start_us=279.86, icore_na=21.698
   ptat_start ff_high_rc: t_last=0.00027577, t_start_us=275.77, icore_na=30.315
   core_wake ss: vbg_final_v=1.2016..1.2016, t_last=1.8108e-05, t_settle_us=13.108, sleep_a=2.1582e-08, bias_a=2.1484e-08, awake_a=3.0325e-06, ib_core_na=21.484, icore_sleep_na=0.09727, icore_awake_ua=3.0325
   core_wake ff_hot_low: vbg_final_v=1.1946..1.1946, t_last=2.2564e-05, t_settle_us=17.564, sleep_a=2.8437e-08, bias_a=2.8285e-08, awake_a=4.3705e-06, ib_core_na=28.285, icore_sleep_na=0.1518, icore_awake_ua=4.3704
   core_wake ss_low_rc: vbg_final_v=1.2..1.2, t_last=2.4288e-05, t_settle_us=19.288, sleep_a=2.1582e-08, bias_a=2.1484e-08, awake_a=3.5123e-06, ib_core_na=21.484, icore_sleep_na=0.09734, icore_awake_ua=3.5123
   core_wake ff_high_rc: vbg_final_v=1.1973..1.1973, t_last=2.5125e-05, t_settle_us=20.125, sleep_a=3.021e-08, bias_a=3.0035e-08, awake_a=4.016e-06, ib_core_na=30.035, icore_sleep_na=0.17509, icore_awake_ua=4.016
   supply_gate ss temp=0: pass_s=0.00065001, block_s=0.00090041, vdd_at_block=1.5497, open_max=4.3534e-06, held_max=1.2806e-08, vref_before=1.2014, vref_awake=1.2014, asleep_a=2.7423e-11, awake_a=2.5839e-07, threshold_v=1.5497, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.054, sleep_pa=27.423, awake_na=258.39
   supply_gate ss temp=70: pass_s=0.00065001, block_s=0.00094677, vdd_at_block=1.5148, open_max=8.042e-06, held_max=1.7882e-08, vref_before=1.2015, vref_awake=1.2015, asleep_a=3.4817e-11, awake_a=2.619e-07, threshold_v=1.5149, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.068, sleep_pa=34.817, awake_na=261.9
   supply_gate ff_hot_low temp=0: pass_s=0.00065001, block_s=0.0008872, vdd_at_block=1.5595, open_max=5.1967e-06, held_max=9.861e-09, vref_before=1.2018, vref_awake=1.2017, asleep_a=2.7197e-11, awake_a=3.2526e-07, threshold_v=1.5595, pass_delay_us=0.0065, opened=1, latched=1, vref_step_mv=-0.071, sleep_pa=27.198, awake_na=325.26
   supply_gate ff_hot_low temp=70: pass_s=0.00065001, block_s=0.00093865, vdd_at_block=1.521, open_max=8.6439e-06, held_max=1.3434e-08, vref_before=1.2019, vref_awake=1.2019, asleep_a=4.1638e-11, awake_a=3.2852e-07, threshold_v=1.521, pass_delay_us=0.0065, opened=1, latched=1, vref_step_mv=-0.085, sleep_pa=41.638, awake_na=328.52
   supply_gate ss_low_rc temp=0: pass_s=0.00065001, block_s=0.00090041, vdd_at_block=1.5496, open_max=7.8218e-06, held_max=1.2806e-08, vref_before=1.2017, vref_awake=1.2016, asleep_a=2.7426e-11, awake_a=3.305e-07, threshold_v=1.5496, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.066, sleep_pa=27.426, awake_na=330.5
   supply_gate ss_low_rc temp=70: pass_s=0.00065001, block_s=0.0009465, vdd_at_block=1.5151, open_max=8.9381e-06, held_max=1.7884e-08, vref_before=1.2018, vref_awake=1.2018, asleep_a=3.4836e-11, awake_a=3.3106e-07, threshold_v=1.5151, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.081, sleep_pa=34.836, awake_na=331.06
   supply_gate ff_high_rc temp=0: pass_s=0.00065001, block_s=0.00097335, vdd_at_block=1.5582, open_max=9.1443e-06, held_max=1.3254e-08, vref_before=1.2015, vref_awake=1.2015, asleep_a=3.2942e-11, awake_a=2.8442e-07, threshold_v=1.5582, pass_delay_us=0.006, opened=1, latched=1, vref_step_mv=-0.026, sleep_pa=32.942, awake_na=284.42
   supply_gate ff_high_rc temp=70: pass_s=0.00065001, block_s=0.0010043, vdd_at_block=1.5196, open_max=1.0066e-05, held_max=1.7749e-08, vref_before=1.2016, vref_awake=1.2016, asleep_a=4.7666e-11, awake_a=2.8962e-07, threshold_v=1.5196, pass_delay_us=0.0061, opened=1, latched=1, vref_step_mv=-0.037, sleep_pa=47.666, awake_na=289.62
   core_empty_hold ss: vref_held_v=1.2015, vbg_settled_v=1.2016, vbg_min_v=0.28066..0.28066, vref_err_mv=-0.008
   core_empty_hold ff_hot_low: vref_held_v=1.1946, vbg_settled_v=1.1946, vbg_min_v=0.31712, vref_err_mv=-0.013
   core_empty_hold ss_low_rc: vref_held_v=1.1999, vbg_settled_v=1.2, vbg_min_v=0.31979..0.31979, vref_err_mv=-0.009
   core_empty_hold ff_high_rc: vref_held_v=1.1972, vbg_settled_v=1.1973, vbg_min_v=0.2601..0.2601, vref_err_mv=-0.056
   osc_edge ss: rise_start=0.00021022, fall_start=0.00021841, rise_s=4.0183e-10, fall_s=2.2587e-10, iosc_a=7.1314e-09, clk_edge_ns=0.40183, rise_ns=0.40183, fall_ns=0.22587, trip_us=210.22, pulse_us=8.1894, iosc_na=7.1314
   osc_edge ff_hot_low: rise_start=0.00014076, fall_start=0.00014533, rise_s=3.4276e-10, fall_s=1.9071e-10, iosc_a=1.0283e-08, clk_edge_ns=0.34276, rise_ns=0.34276, fall_ns=0.19071, trip_us=140.76, pulse_us=4.5786, iosc_na=10.283
   osc_edge ss_low_rc: rise_start=0.00016871, fall_start=0.00017539, rise_s=4.0173e-10, fall_s=2.2377e-10, iosc_a=6.6761e-09, clk_edge_ns=0.40173, rise_ns=0.40173, fall_ns=0.22377, trip_us=168.71, pulse_us=6.6727, iosc_na=6.6761
   osc_edge ff_high_rc: rise_start=0.00026892, fall_start=0.00027608, rise_s=2.8601e-10, fall_s=1.7659e-10, iosc_a=1.3545e-08, clk_edge_ns=0.28601, rise_ns=0.28601, fall_ns=0.17659, trip_us=268.92, pulse_us=7.1519, iosc_na=13.545
   ptat_temp ss: osc_a=5.3897e-10..6.9775e-10, fast_a=4.4161e-08..6.5686e-08, core_a=2.1703e-08..2.6952e-08, por_a=7.7162e-10..9.7108e-10, ib_osc_cold_na=0.53897, ib_fast_cold_na=44.161, ib_core_cold_na=21.703, ib_por_cold_na=0.77162, ib_osc_hot_na=0.69775, ib_fast_hot_na=65.686, ib_core_hot_na=26.953, ib_por_hot_na=0.97108, osc_ratio=1.2946
   ptat_temp ff_hot_low: osc_a=5.9627e-10..7.8686e-10, fast_a=4.4719e-08..6.8552e-08, core_a=2.2204e-08..2.8553e-08, por_a=1.3095e-09..1.5397e-09, ib_osc_cold_na=0.59627, ib_fast_cold_na=44.719, ib_core_cold_na=22.204, ib_por_cold_na=1.3095, ib_osc_hot_na=0.78686, ib_fast_hot_na=68.552, ib_core_hot_na=28.553, ib_por_hot_na=1.5397, osc_ratio=1.3196
   ptat_temp ss_low_rc: osc_a=5.3889e-10..6.9768e-10, fast_a=4.4155e-08..6.568e-08, core_a=2.17e-08..2.695e-08, por_a=7.7152e-10..9.7099e-10, ib_osc_cold_na=0.53889, ib_fast_cold_na=44.155, ib_core_cold_na=21.7, ib_por_cold_na=0.77152, ib_osc_hot_na=0.69768, ib_fast_hot_na=65.68, ib_core_hot_na=26.95, ib_por_hot_na=0.97099, osc_ratio=1.2947
   ptat_temp ff_high_rc: osc_a=6.3479e-10..8.2496e-10, fast_a=4.9279e-08..7.387e-08, core_a=2.4009e-08..3.0315e-08, por_a=1.4077e-09..1.6283e-09, ib_osc_cold_na=0.63479, ib_fast_cold_na=49.279, ib_core_cold_na=24.009, ib_por_cold_na=1.4077, ib_osc_hot_na=0.82496, ib_fast_hot_na=73.87, ib_core_hot_na=30.315, ib_por_hot_na=1.6283, osc_ratio=1.2996
   osc_awake ss: zero_s=2.1408e-05, replica_s=2.1409e-05, forced_s=2.1408e-05, tick_zero_us=10.704, tick_replica_us=10.705, tick_forced_us=10.704, tick_min_us=10.704
   osc_awake ff_hot_low: zero_s=1.4349e-05, replica_s=1.4349e-05, forced_s=1.435e-05, tick_zero_us=7.1745, tick_replica_us=7.1744, tick_forced_us=7.1748, tick_min_us=7.1744
   osc_awake ss_low_rc: zero_s=1.786e-05, replica_s=1.786e-05, forced_s=1.786e-05, tick_zero_us=8.9302, tick_replica_us=8.9299, tick_forced_us=8.9298, tick_min_us=8.9298
   osc_awake ff_high_rc: zero_s=1.888e-05, replica_s=1.888e-05, forced_s=1.888e-05, tick_zero_us=9.4402, tick_replica_us=9.4403, tick_forced_us=9.4402, tick_min_us=9.4402
   por_trip ss: t_release=0.00059161, t_trip=0.0021107, t_return=0.0051713, trip_v=1.3813..1.3813, return_v=1.6199..1.6199, hysteresis_mv=238.67, release_us=591.61
   por_trip ff_hot_low: t_release=0.00033403, t_trip=0.0025346, t_return=0.0043459, trip_v=1.2329..1.2329, return_v=1.3311, hysteresis_mv=98.166, release_us=334.02
   por_trip ss_low_rc: t_release=0.0005995, t_trip=0.0021117, t_return=0.0050512, trip_v=1.3809..1.3809, return_v=1.5779..1.5779, hysteresis_mv=196.99, release_us=599.5
   por_trip ff_high_rc: t_release=0.00027858, t_trip=0.0026827, t_return=0.0042262, trip_v=1.2328..1.2328, return_v=1.3717, hysteresis_mv=138.94, release_us=278.58
   core_dc ss: vref_v=1.2016, vbg_v=1.2016, out_v=1.2306
   core_dc ff_hot_low: vref_v=1.1951, vbg_v=1.1951, out_v=1.2239
   core_dc ss_low_rc: vref_v=1.2, vbg_v=1.2, out_v=1.229
   core_dc ff_high_rc: vref_v=1.1974, vbg_v=1.1974, out_v=1.2263

Whole circuit
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - VREF within 1 % of its final value after a 100 us supply ramp (transistors)
     - at most 2
     - 0.40257
     - ms
     - ff_hot_low
     - 0.40257
     - 0.40257
     - met on the schematic
   * - whole circuit holds VREF after power-up and its first refreshes (transistors)
     - at least 1.158, at most 1.242
     - 1.1946
     - V
     - ff_hot_low
     - 1.1946
     - 1.1946
     - met on the schematic
   * - whole circuit holds VREF after power-up and its first refreshes at ff, 70 C and 1.7 V, where the supply gate's margin over the power-up sample's overshoot is least (transistors)
     - at least 1.158, at most 1.242
     - 1.1946
     - V
     - ff_hot_low temp=70 vdd=1.7
     - 1.1946
     - 1.1946
     - met on the schematic

Printed figures:

::

   startup ff_hot_low: t_settle_ms=0.40257, vref_v=1.1946, first_sample_v=1.1948, first_refresh_ms=1.0692, refreshes=2
   startup ff_hot_low temp=70 vdd=1.7: t_settle_ms=0.40257, vref_v=1.1946, first_sample_v=1.1948, first_refresh_ms=1.0692, refreshes=2
