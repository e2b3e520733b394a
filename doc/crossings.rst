Crossings
=========

Each block's shortest bench runs once at the crossings of the specification's ranges that the sign-off
corners leave out, and the whole circuit runs once fast and hot at low supply. The rows are judged by
``signoff sim`` without mismatch samples (``--samples 0``), with every row at every crossing corner,
on the schematics of every block but bgr_core, which is extracted from its layout (capacitance only).

These tables were written by ``make crossings`` (``scripts/crossings.py``) at commit 5e03f95.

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
     - 62.461
     - deg
     - ff_hot_low
     - 62.461
     - 67.925
     - met on the schematic
   * - PTAT reference current within 10 % of its final value after a 100 us supply ramp
     - at most 500
     - 366.52
     - us
     - ss
     - 247.57
     - 366.52
     - met on the schematic
   * - bandgap core output within 0.5 mV of its final value after EN rises
     - at most 25
     - 21.487
     - us
     - ss
     - 19.016
     - 21.487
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
     - 4.4005
     - uA
     - ff_hot_low
     - 3.0504
     - 4.4005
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
     - 0.40164
     - ns
     - ss
     - 0.28578
     - 0.40164
     - met on the schematic
   * - ib_osc at 70 C over ib_osc at 0 C: the refresh timer's floor current rises with temperature
     - at least 1
     - 1.2972
     - 
     - ss
     - 1.2972
     - 1.3208
     - met on the schematic
   * - shortest awake tick of relax_osc with ileak at zero, at the replica's value and forced to 90 nA
     - at least 6
     - 6.6447
     - us
     - ff_hot_low
     - 6.6447
     - 10.913
     - met on the schematic

Printed figures:

::

   loop ss: ugf_hz=41204, phase_at_ugf=-112.07, pm_deg=67.925, ugf_khz=41.203, dc_gain_db=52.975
   loop ff_hot_low: ugf_hz=56942, phase_at_ugf=-117.54, pm_deg=62.461, ugf_khz=56.942, dc_gain_db=50.142
   loop ss_low_rc: ugf_hz=48346, phase_at_ugf=-114.89, pm_deg=65.111, ugf_khz=48.346, dc_gain_db=48.196
   loop ff_high_rc: ugf_hz=51737, phase_at_ugf=-115.04, pm_deg=64.958, ugf_khz=51.737, dc_gain_db=55.863
   ptat_start ss: t_last=0.00036652, t_start_us=366.52, icore_na=21.922
   ptat_start ff_hot_low: t_last=0.00024757, t_start_us=247.57, icore_na=28.938
   ptat_start ss_low_rc: t_last=0.00034256, t_start_us=342.56, icore_na=21.922
   ptat_start ff_high_rc: t_last=0.00027266, t_start_us=272.66, icore_na=30.807
   core_wake ss: vbg_final_v=1.2016..1.2016, t_last=2.6487e-05, t_settle_us=21.487, sleep_a=2.1798e-08, bias_a=2.1705e-08, awake_a=3.0504e-06, ib_core_na=21.705, icore_sleep_na=0.09295, icore_awake_ua=3.0504
   core_wake ff_hot_low: vbg_final_v=1.1944..1.1944, t_last=2.4016e-05, t_settle_us=19.016, sleep_a=2.8813e-08, bias_a=2.8666e-08, awake_a=4.4005e-06, ib_core_na=28.666, icore_sleep_na=0.14712, icore_awake_ua=4.4005
   core_wake ss_low_rc: vbg_final_v=1.2..1.2, t_last=2.4314e-05, t_settle_us=19.314, sleep_a=2.1798e-08, bias_a=2.1705e-08, awake_a=3.5302e-06, ib_core_na=21.705, icore_sleep_na=0.09312, icore_awake_ua=3.5302
   core_wake ff_high_rc: vbg_final_v=1.1971..1.1971, t_last=2.585e-05, t_settle_us=20.849, sleep_a=3.0693e-08, bias_a=3.0523e-08, awake_a=4.0487e-06, ib_core_na=30.523, icore_sleep_na=0.16996, icore_awake_ua=4.0488
   supply_gate ss temp=0: pass_s=0.00065001, block_s=0.00083086, vdd_at_block=1.6018, open_max=6.167e-06, held_max=1.2806e-08, vref_before=1.2014, vref_awake=1.2013, asleep_a=2.7429e-11, awake_a=3.1234e-07, threshold_v=1.6018, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.083, sleep_pa=27.429, awake_na=312.33
   supply_gate ss temp=70: pass_s=0.00065001, block_s=0.00083335, vdd_at_block=1.5999, open_max=1.1009e-05, held_max=1.7882e-08, vref_before=1.2015, vref_awake=1.2014, asleep_a=3.4818e-11, awake_a=3.142e-07, threshold_v=1.5999, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.103, sleep_pa=34.818, awake_na=314.2
   supply_gate ff_hot_low temp=0: pass_s=0.00065001, block_s=0.00082776, vdd_at_block=1.6041, open_max=8.6352e-06, held_max=9.861e-09, vref_before=1.2018, vref_awake=1.2017, asleep_a=2.7178e-11, awake_a=3.9598e-07, threshold_v=1.6041, pass_delay_us=0.0065, opened=1, latched=1, vref_step_mv=-0.104, sleep_pa=27.178, awake_na=395.98
   supply_gate ff_hot_low temp=70: pass_s=0.00065001, block_s=0.00083175, vdd_at_block=1.6011, open_max=1.0598e-05, held_max=1.3434e-08, vref_before=1.2019, vref_awake=1.2018, asleep_a=4.1599e-11, awake_a=3.9731e-07, threshold_v=1.6011, pass_delay_us=0.0065, opened=1, latched=1, vref_step_mv=-0.128, sleep_pa=41.599, awake_na=397.31
   supply_gate ss_low_rc temp=0: pass_s=0.00065001, block_s=0.00083047, vdd_at_block=1.602, open_max=6.0832e-06, held_max=1.2806e-08, vref_before=1.2017, vref_awake=1.2016, asleep_a=2.7416e-11, awake_a=4.0303e-07, threshold_v=1.602, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.1, sleep_pa=27.416, awake_na=403.03
   supply_gate ss_low_rc temp=70: pass_s=0.00065001, block_s=0.00083299, vdd_at_block=1.6002, open_max=1.0909e-05, held_max=1.7884e-08, vref_before=1.2018, vref_awake=1.2017, asleep_a=3.4811e-11, awake_a=4.0153e-07, threshold_v=1.6002, pass_delay_us=0.0073, opened=1, latched=1, vref_step_mv=-0.125, sleep_pa=34.811, awake_na=401.53
   supply_gate ff_high_rc temp=0: pass_s=0.00065001, block_s=0.0009379, vdd_at_block=1.6025, open_max=1.0464e-05, held_max=1.3254e-08, vref_before=1.2015, vref_awake=1.2015, asleep_a=3.2942e-11, awake_a=3.4328e-07, threshold_v=1.6025, pass_delay_us=0.006, opened=1, latched=1, vref_step_mv=-0.04, sleep_pa=32.942, awake_na=343.28
   supply_gate ff_high_rc temp=70: pass_s=0.00065001, block_s=0.0009403, vdd_at_block=1.5996, open_max=1.1153e-05, held_max=1.7749e-08, vref_before=1.2016, vref_awake=1.2016, asleep_a=4.7665e-11, awake_a=3.4672e-07, threshold_v=1.5996, pass_delay_us=0.0061, opened=1, latched=1, vref_step_mv=-0.056, sleep_pa=47.665, awake_na=346.72
   core_empty_hold ss: vref_held_v=1.2015, vbg_settled_v=1.2016, vbg_min_v=0.28224..0.28225, vref_err_mv=-0.008
   core_empty_hold ff_hot_low: vref_held_v=1.1944, vbg_settled_v=1.1944, vbg_min_v=0.31913..0.31913, vref_err_mv=-0.013
   core_empty_hold ss_low_rc: vref_held_v=1.2, vbg_settled_v=1.2, vbg_min_v=0.32133..0.32133, vref_err_mv=-0.009
   core_empty_hold ff_high_rc: vref_held_v=1.1971, vbg_settled_v=1.1971, vbg_min_v=0.2622..0.2622, vref_err_mv=-0.056
   osc_edge ss: rise_start=0.0002077, fall_start=0.0002158, rise_s=4.0164e-10, fall_s=2.453e-10, iosc_a=7.0041e-09, clk_edge_ns=0.40164, rise_ns=0.40164, fall_ns=0.2453, trip_us=207.7, pulse_us=8.1028, iosc_na=7.0041
   osc_edge ff_hot_low: rise_start=0.00013933, fall_start=0.00014386, rise_s=3.426e-10, fall_s=1.9083e-10, iosc_a=1.032e-08, clk_edge_ns=0.3426, rise_ns=0.3426, fall_ns=0.19083, trip_us=139.33, pulse_us=4.5311, iosc_na=10.32
   osc_edge ss_low_rc: rise_start=0.0001667, fall_start=0.00017327, rise_s=4.0155e-10, fall_s=2.2985e-10, iosc_a=5.9554e-09, clk_edge_ns=0.40155, rise_ns=0.40155, fall_ns=0.22985, trip_us=166.7, pulse_us=6.565, iosc_na=5.9554
   osc_edge ff_high_rc: rise_start=0.00026588, fall_start=0.00027299, rise_s=2.8578e-10, fall_s=1.7324e-10, iosc_a=1.3949e-08, clk_edge_ns=0.28578, rise_ns=0.28578, fall_ns=0.17324, trip_us=265.88, pulse_us=7.1034, iosc_na=13.949
   ptat_temp ss: osc_a=5.4448e-10..7.0629e-10, fast_a=4.4617e-08..6.6495e-08, core_a=2.1922e-08..2.7281e-08, por_a=7.79e-10..9.8234e-10, ib_osc_cold_na=0.54448, ib_fast_cold_na=44.617, ib_core_cold_na=21.922, ib_por_cold_na=0.779, ib_osc_hot_na=0.70629, ib_fast_hot_na=66.495, ib_core_hot_na=27.281, ib_por_hot_na=0.98234, osc_ratio=1.2972
   ptat_temp ff_hot_low: osc_a=6.0379e-10..7.9749e-10, fast_a=4.5289e-08..6.9485e-08, core_a=2.2481e-08..2.8938e-08, por_a=1.3251e-09..1.5598e-09, ib_osc_cold_na=0.60379, ib_fast_cold_na=45.289, ib_core_cold_na=22.481, ib_por_cold_na=1.3251, ib_osc_hot_na=0.79749, ib_fast_hot_na=69.484, ib_core_hot_na=28.938, ib_por_hot_na=1.5598, osc_ratio=1.3208
   ptat_temp ss_low_rc: osc_a=5.4447e-10..7.0628e-10, fast_a=4.4617e-08..6.6494e-08, core_a=2.1922e-08..2.7281e-08, por_a=7.7899e-10..9.8234e-10, ib_osc_cold_na=0.54447, ib_fast_cold_na=44.617, ib_core_cold_na=21.922, ib_por_cold_na=0.77899, ib_osc_hot_na=0.70628, ib_fast_hot_na=66.494, ib_core_hot_na=27.281, ib_por_hot_na=0.98234, osc_ratio=1.2972
   ptat_temp ff_high_rc: osc_a=6.4518e-10..8.3837e-10, fast_a=5.0096e-08..7.508e-08, core_a=2.4398e-08..3.0807e-08, por_a=1.4294e-09..1.6539e-09, ib_osc_cold_na=0.64519, ib_fast_cold_na=50.096, ib_core_cold_na=24.398, ib_por_cold_na=1.4294, ib_osc_hot_na=0.83837, ib_fast_hot_na=75.079, ib_core_hot_na=30.807, ib_por_hot_na=1.6539, osc_ratio=1.2994
   osc_awake ss: zero_s=2.1826e-05, replica_s=2.1827e-05, forced_s=2.1827e-05, tick_zero_us=10.913, tick_replica_us=10.914, tick_forced_us=10.913, tick_min_us=10.913
   osc_awake ff_hot_low: zero_s=1.329e-05, replica_s=1.3289e-05, forced_s=1.3289e-05, tick_zero_us=6.6448, tick_replica_us=6.6447, tick_forced_us=6.6447, tick_min_us=6.6447
   osc_awake ss_low_rc: zero_s=1.7487e-05, replica_s=1.7487e-05, forced_s=1.7486e-05, tick_zero_us=8.7435, tick_replica_us=8.7436, tick_forced_us=8.7432, tick_min_us=8.7432
   osc_awake ff_high_rc: zero_s=1.8708e-05, replica_s=1.8708e-05, forced_s=1.8707e-05, tick_zero_us=9.3538, tick_replica_us=9.3538, tick_forced_us=9.3537, tick_min_us=9.3537
   por_trip ss: t_release=0.00056003, t_trip=0.0021547, t_return=0.005172, trip_v=1.3658..1.3658, return_v=1.6202..1.6202, hysteresis_mv=254.36, release_us=560.02
   por_trip ff_hot_low: t_release=0.00023871, t_trip=0.0025807, t_return=0.0043409, trip_v=1.2168..1.2168, return_v=1.3293..1.3293, hysteresis_mv=112.55, release_us=238.71
   por_trip ss_low_rc: t_release=0.00050132, t_trip=0.002155, t_return=0.0050524, trip_v=1.3658..1.3658, return_v=1.5783..1.5783, hysteresis_mv=212.57, release_us=501.32
   por_trip ff_high_rc: t_release=0.00022601, t_trip=0.0027206, t_return=0.0042221, trip_v=1.2157..1.2157, return_v=1.3699..1.3699, hysteresis_mv=154.22, release_us=226.01
   core_dc ss: vref_v=1.2016, vbg_v=1.2016, out_v=1.2306
   core_dc ff_hot_low: vref_v=1.1949, vbg_v=1.1949, out_v=1.2238
   core_dc ss_low_rc: vref_v=1.2, vbg_v=1.2, out_v=1.229
   core_dc ff_high_rc: vref_v=1.1973, vbg_v=1.1973, out_v=1.2262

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
     - 0.29453
     - ms
     - ff_hot_low
     - 0.29453
     - 0.29453
     - met on the schematic
   * - whole circuit holds VREF after power-up and its first refreshes (transistors)
     - at least 1.158, at most 1.242
     - 1.1944
     - V
     - ff_hot_low
     - 1.1944
     - 1.1944
     - met on the schematic

Printed figures:

::

   startup ff_hot_low: t_settle_ms=0.29453, vref_v=1.1944, first_sample_v=1.1941, first_refresh_ms=0.96379, refreshes=2
