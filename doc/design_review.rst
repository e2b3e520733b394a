Design review
=============

The plan was read by reviewers who had no part in it, before any design work, and each fault that they could show is kept here with its fix and the run that covers it. A second reading added the case R2-1, the first cut of the core added P1, a review of the first whole circuit added R3-1 to R3-10, the extracted core added E1, the crossing and dip runs added C1 to C3, the datasheet's curves added D1 and M1, the model and its logic bench added L1 and S1, a review of the first release and of the trim plan added R4-1 to R4-10, the power-up sample over mismatch at the lowest supply added G1, and a review of its repair added G2 to G4. A run named as done is a row of ``signoff/giasr.toml`` in the runs that the README names. A run named as pending stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An input pair of 100 um2 gives about 0.9 mV offset sigma. With the offset gain of 12.2 the 3-sigma term alone is 31 to 35 mV, and the VREF budget sums to 4 to 4.7 %, over the 3.5 % of vref_untrimmed.
     - high
     - Large input and load devices in strong inversion, pnp_05v5_W3p40L3p40, resistor units 1 um wide.
     - amp_offset_sigma (30 samples at tt), done. vref_untrimmed on the extracted core (270 runs), done.
   * - DR2
     - The zero-TC output of the core is about 1.23 V, so mean plus 3 sigma passes 1.242 V. A tap inside the PTAT branch puts the hold load in the feedback path and costs 15 to 25 degrees of phase margin.
     - high
     - A separate divider of about 5 MOhm on the amplifier output, switched off by en and outside both branches, makes vbg 1.200 V.
     - loop bench with the divider and hold switch as built, on the extracted core at every corner (phase_margin) and over 30 samples at 0 C and 70 C (loop_mismatch), done.
   * - DR3
     - en rose before ib_core existed, so a start-up acting on the rise of en was spent. The power-up sample then pulls vbg to about 0.1 V and the loop may not recover.
     - high
     - A level-sensitive start-up that injects while en is high and a copy of the branch current is low. During reset en and trg are low. The power-up trg lasts 8 awake ticks.
     - core_from_zero, core_late_bias and empty_hold_sample at tt, ss and ff, and empty_hold_mismatch over mismatch samples 1 to 10 at each corner, whose offsets take both signs, done.
   * - DR4
     - At ff and 70 C the awake tick falls to 2.6 us once leakage adds to the charge current, and trg samples a core that is still settling.
     - high
     - While fast is high, the timing capacitor is charged by ib_fast alone. en to trg is at least 1.2 times the core_wake limit.
     - wake_before_sample (hold bench at ff), done. awake_tick, relax_osc with ileak at zero, at the replica's value and forced to 90 nA at tt, ss and ff (ff at 70 C), done.
   * - DR5
     - A 3 ms startup run ended before the first ordinary refresh, so a poor first sample read as settled.
     - high
     - One sleep tick after the power-up refresh. The startup bench runs 4 ms and judges VREF after the first ordinary refresh.
     - startup bench at every corner, done. The planted logic fault en_falls_with_trg, caught by the logic bench (logic_bench), done.
   * - DR6
     - The amplifier output and the top of both branches were one net, so no probe could break the loop of the extracted core.
     - high
     - Separate pins out and fb on bgr_core, joined at the top level and in every bench but loop.
     - loop bench on the extracted core, and LVS of the drawn core in ``signoff/bgr_core.toml``, done.
   * - DR7
     - A supply dip to 0.9 V that por misses lets the hold switch conduct into the sleeping core, and the next refresh may be 10 ms away.
     - medium
     - por trips when VDD falls low, with hysteresis, and its reset forces the power-up refresh.
     - por_dip_reset (por and ptat_ref through dips to 0.9 V and 0.5 V for 20 us and 200 us at tt, ss and ff), done. ``make dips`` at commit f3e8d9b (``doc/dips.rst``): all 18 dips met, and every dip to 0.9 V and 0.5 V gave a reset from por, done. R3-9's supply gate rows for the sampling below the core's minimum supply.
   * - R2-1
     - A divider that limits the power-up current to what the output stage can source needs at least 0.6 MOhm above vbg. The hold node then settles too slowly in a 6 us trg and the droop builds up from one refresh to the next.
     - medium
     - The divider stays near 5 MOhm (about 120 kOhm above vbg). The output slews at power-up, and the core must recover and the hold node settle within the 8-tick power-up trg.
     - empty_hold_sample and empty_hold_mismatch at tt, ss and ff (the sample is taken 30 us after en for 48 us, the shortest wake and power-up trg that the awake tick allows), done.
   * - P1
     - A pfet_01v8 input pair needs 1.05 to 1.1 V of gate drive at 0.1 to 0.2 uA, which does not fit above a 0.72 V input at a 1.7 V supply. The plan's 300 um2 devices would also miss 0.5 mV, because the low-threshold device that fits has a mismatch coefficient of 10.89 mV um.
     - high
     - The pair uses pfet_01v8_lvt devices of 2000 um2 each.
     - amp_offset_sigma and the loop bench, done.
   * - R3-1
     - With gear, reltol 1e-4, trtol 1 and a 0.2 us step, a count flip-flop of the sequencer changed state with clk steady high. At ff, 70 C and 1.7 V the power-up trg never came and VREF fell to 0.26 V. At tt the power-up trg lasted 10 ticks and at ss en to trg was 4 ticks, and the measurement passed both.
     - high
     - Step control in every whole-circuit bench with which the sequence holds at every corner, and a measurement that counts clk edges and fails any refresh whose sequence is wrong.
     - pytest cases with a skipped count, a 10-tick power-up trg and a trg that outlives en. startup, hold and refresh_period in the sign-off run.
   * - R3-2
     - trg was cleared only when the count reached its fall value, so one skipped count left the hold node on a sleeping core for 3.2 ms.
     - high
     - trg is cleared whenever en is about to fall, and the trg output is gated by en.
     - Icarus test of the sequencer with a forced skipped count under ``make test``. The whole circuit at ff, 70 C and 1.7 V in the crossing runs.
   * - R3-3
     - The loop at ff and 0 C over 30 samples gave 52.9 to 61.8 deg, 6 samples under 55. The six 4/20 mirror-load devices put about 3 pF on d1, a pole near the unity-gain frequency.
     - high
     - A mirror load with far less gate capacitance, and the offset balanced again.
     - loop_mismatch, 30 samples at tt, ss and ff, each at 0 C and 70 C.
   * - R3-4
     - core_dc sample 15 at ff and 0 C failed gmin and source stepping and took ngspice's transient fallback, 1.250 V, where a transient from power-up settles at 1.196 V. The false sample doubled that group's sigma.
     - high
     - core_dc, loop and tempco start from the state that the circuit reaches, in the same way for every sample, and a run that falls back fails.
     - vref_untrimmed and loop_mismatch in the sign-off run.
   * - R3-5
     - The core drew 5.4 uA awake at tt (3.5 to 7.5 uA over 30 samples) against 4 uA, because the output stage's PMOS was a fixed 4.25 uA source into about 2.2 uA of load.
     - medium
     - An output stage that sources what the load needs, and a larger bias diode.
     - core_wake prints the awake current. average_current.
   * - R3-6
     - The schematic had no dummy pnp, resistor or MOS, and the input pair was one finger each, so a drawn core with dummies and quads could not pass LVS.
     - medium
     - Every dummy that the layout draws is in the schematic with its terminals as drawn, and the pair and load are split into their drawn instances.
     - LVS of the drawn core in ``signoff/bgr_core.toml``.
   * - R3-7
     - clk left relax_osc with a 25 ns (ff, 1.7 V) to 52 ns (ss) edge in sleep, against the 1.5 ns that the kit's Liberty characterises.
     - medium
     - A regenerative last stage in relax_osc within its current budget.
     - clk_edge at tt, ss and ff.
   * - R3-8
     - ib_osc, the floor of the refresh timer, fell 20 % from 0 C to 70 C at tt, because the beta multiplier's resistor was a triode nfet with its gate at VDD.
     - medium
     - A floor current that rises with temperature, within the budget of ptat_ref.
     - osc_floor_ptat at tt, ss and ff.
   * - R3-9
     - Dips to 0.9 V and 0.5 V lie below every trip in question, so they cannot decide the trip. With the first-cut trip at 1.17 V, a dip to 1.3 V during trg samples a core without headroom, and the low VREF is held for 9.45 ms at tt.
     - high
     - Dips to 50 mV above the measured trip and to 1.45 V, timed to overlap trg. A supply gate between trg and the hold switch opens the switch while the supply is below vbg / 0.8 or VREF / 0.8 (about 1.51 V to 1.57 V) during trg, and keeps it open until en falls, so a sample is never taken below the core's minimum supply (1.45 V in its worst mismatch sample). The first gate, at VREF / 0.75, read the power-up sample's overshoot at ff, 70 C and 1.7 V as a low supply and held 1.277 V (failure note on the gate that held a high sample).
     - supply_gate_threshold (30 samples at tt, ss and ff, at 0 C and 70 C), supply_gate_open and supply_gate_latched, done. ``make dips`` at commit f3e8d9b, with the divider of 5 units over 20: the dips to the trip plus 50 mV and to 1.45 V across trg met at tt, ss and ff. VREF was within 0.90 mV of its value before the dip 2 ms after the supply returned in five of the six, and 9.26 mV high after the dip to 1.45 V at ff (C3).
   * - R3-10
     - At reltol 1e-5 refresh_period needs about 20 minutes for 14 ms, the 270 core_dc runs are queued ahead of it, and the faults run after the rows, so CI reaches about 37 minutes.
     - medium
     - core_dc stays an operating point from a known state, whole-circuit runs end soon after their last event, and the faults aim at short benches.
     - The wall time of ``.ci/run`` on a clean clone, recorded at each landing: 1247 s at d0d7de1, 1942 s at a481b61, 2525 s at 68f456a with other simulations sharing the cores, 1744 s in the landing check of 10cc8dc, then 1534 s, 1556 s and 1811 s on three commits that were lost with their machine before they landed, the first with the circuit of commit bd5a461 and the other two with the sources of commit f3e8d9b, these three with nothing else running and with the same figures. At commit e4c350f it took 1968 s with ``make dips`` sharing the machine, and at commit 27d109c, with the model, logic and flow benches and four planted faults, 1841 s alone. At commit 0b30717, with the same sources of circuits and benches, it took 1627 s alone, within the 30 minutes. The specification's aim of 30 minutes (1800 s) held at d0d7de1, 10cc8dc, the first two lost commits and 0b30717, and was missed in the other runs; refresh_period is the longest bench and ends last. A maximum step of 1 us in refresh_period, tried at tt, failed its sequence check (failure note on flip-flops upset by loose time-step control). The wall time varies by about a fifth between runs of the same sources, so the aim is not held reliably, and the case stays in the pending list as ci_wall_time.
   * - E1
     - On the extracted core, core_wake read 30.0 us at ss. The tail switch kicks the ib_core line by about 50 mV at each wake, and the 5 nA diode recharges 31 mirror units with a time constant near 5 us, so vbg overshoots and follows the line back.
     - high
     - ib_core five times larger with a fifth of the mirror units on the line, so the tail and load bias currents stay the same. About 21 nA more sleep current at tt.
     - core_wake on the extracted core at tt, ss and ff in the sign-off run, done. The spread over mismatch samples, 9 of 30 samples over 25 us at ss at commit 5e03f95, is mended by the lift of d1 at wake (failure note on the wake-time spread) and judged by the project row core_wake_mismatch, every one of 30 samples at tt, ss and ff.
   * - C1
     - In ``make crossings`` on the circuit of commit c9a4eb9 the whole circuit at ff, 70 C and 1.7 V held 1.277 V after its first refreshes. The supply gate compares the supply with VREF, the node that the switch is charging, and at 1.7 V it read the power-up sample's overshoot onto the empty hold node (about 1.27 V) as a low supply, latched the switch open and kept the high sample.
     - high
     - The gate's divider at 5 units over 20 (VREF / 0.8), so a sample must pass about 1.3 V at 1.7 V to latch it, while the threshold stays about 50 mV above the core's 1.45 V minimum supply.
     - function_fast_low_supply (the whole circuit at ff, 1.7 V and 70 C) and supply_gate_threshold, done. ``make crossings`` at commit f3e8d9b. ``make dips`` at the same commit met all 18 dips with this gate (C3 for the one at ff to 1.45 V).
   * - C2
     - At the fast crossings the nominal core draws 4.37 uA (ff, 70 C, 1.7 V, low resistance) and 4.02 uA (ff, 1.9 V, 70 C, high resistance) while en is high, over the 4 uA that the current budget gives it at typical.
     - low
     - None kept. Three attempts on the output stage's bias reached the budget only with a held power-up sample or a wake time over 25 us (failure note on the awake current at the fast crossings).
     - core_awake_current at tt, done (3.64 uA). The crossing stands in the pending list as crossing_core_awake_current with its best figure.
   * - C3
     - In ``make dips`` at commit f3e8d9b the dip to 1.45 V across trg at ff (1.9 V, 70 C) left VREF 9.26 mV above its value before the dip 2 ms after the supply returned, until the next refresh. The switch stays closed until the supply falls below the gate's threshold (about 1.52 V), and the sample follows vbg, which rose to about 1.208 V while the supply fell. With the first divider (VREF / 0.75, about 1.6 V) the same dip left 0.84 mV.
     - medium
     - The sequencer repeats a refresh in which the supply gate latched (R4-2).
     - ``make dips`` on this release, pending as dips_after_latch (R4-2).
   * - D1
     - The curve of VREF against temperature for the datasheet, from the ``.dc temp`` sweep of tempco, drifted by up to 0.9 mV between operating points from the powered-up state and snapped back at 18 C, 30 C, 44 C and 56 C.
     - low
     - tempco solves each temperature as its own operating point from the powered-up state there (failure note on the drift of the temperature sweep).
     - tempco on the extracted core at tt, in the CI run that the README names, done.
   * - M1
     - The whole circuit at tt loses 1.41 mV over one refresh period (``refresh_period`` waveform in the clean-clone CI run at commit 27d109c: 1201.08 mV 0.2 ms after en fell, 1199.67 mV just before the next en rise, linear at 0.147 mV/ms), about 1.7 pA out of the hold node. The model's hold leakage at 27 C is 31 fA and its hold error at tt 0.065 mV. At ff and 70 C the whole circuit's hold node gains 0.015 mV/ms instead. model_agreement, taken 1 ms after the sample in a run of bgr_core, hold_switch and supply_gate with the switch driven by trg directly, does not show the loss.
     - medium
     - ngspice's default gmin across the hold node's junctions, not the circuit (R4-1). Every bench that holds a node for milliseconds sets gmin to 1e-15.
     - droop_typical (R4-1). Closed by its cause.
   * - L1
     - In the behavioural model a reset that comes in mid-sleep lets the sleep tick already running finish on the sleep current, while in the circuit fast rises with the reset and ib_fast ends that tick within an awake tick. The logic bench therefore skips the length check of a tick that spans a reset.
     - low
     - None yet. The oscillator of the model chooses its charge current only at each clk edge.
     - logic_bench (0 failures, with the ticks across a reset left out of the length check). Open in the pending list as model_reset_tick.
   * - S1
     - ``benches/core_state.inc`` chooses the powered-up state of the ss, tt or ff corner by the supply (below 1.75 V ss, above 1.85 V ff), so a deck that runs one process at another corner's supply starts Newton's method from the other corner's state.
     - low
     - The nodesets only start Newton's method, and every sign-off corner runs at its own supply. The model's operating points at 1.7 V and 1.9 V at every process choose the state of their own process in ``benches/model/awake_op.sp``.
     - core_dc, loop, amp_offset and tempco at their corners, done. The model bench, done.
   * - R4-1
     - The droop of M1 came from the simulator. refresh_period set no gmin, so ngspice's default of 1e-12 S sat across each of the hold node's three NMOS and three PMOS junctions. hold_switch alone, open, with vbg at 0 V and 2 pF of load at tt, loses 0.150 mV/ms with the default and 0.003 mV/ms with gmin at 1e-15.
     - high
     - gmin at 1e-15 in every bench that holds a node for more than a few microseconds (refresh_period, startup, hold, dip, function_trim_ends, trim_change_in_sleep, osc_edge) and in every run that measures a current below about 1 nA (ptat_temp and the model's decks). At tt the refresh period rose from 9.83 ms to 10.19 ms, because the default gmin had also loaded the replica and the oscillator (failure note on the droop at typical).
     - droop_typical (refresh_period at tt, from 0.2 ms after en falls to the next en rise, at most 0.3 mV): -0.006 mV with a refresh period of 10.19 ms (``signoff sim`` of refresh_period at tt at commit 68a0007, which has the circuits and benches of 600391d), and -0.0058 mV with 82.81 nA in the clean-clone CI run at commit 7e52acb, with the refresh sequence checked, met. The cause of M1 is found, and M1 is closed.
   * - R4-2
     - The dip of C3: a dip to 1.45 V across trg at ff left VREF 9.26 mV high until the next refresh, within the 1 % of the dip runs but larger than the whole trimmed budget.
     - medium
     - supply_gate reports its latch on a new output, latched, and the sequencer repeats the refresh one sleep tick after a refresh in which the gate latched, so the sample taken while the supply fell is replaced within about a millisecond. The model, the logic bench, the Icarus test of the sequencer and the sequence check of the whole-circuit runs accept a repeated refresh only after a latch.
     - The Icarus test of the sequencer with a latch during trg and the pytest cases of the sequence check with latched refreshes (``make test``, 165 passed), and logic_bench (0 failures), in the clean-clone CI run at commit 600391d, done. ``make dips`` with every dip within 2 mV of its value before the dip, 2 ms after the supply returns, not run on this release: pending as dips_after_latch.
   * - R4-3
     - At tt VREF peaked near 24 C, so the box TC was 32.5 ppm/C where a centred peak gives about 17 ppm/C, and the curvature (-1.21 uV/C2) was about twice the pnp's own.
     - medium
     - The nominal ratio raised by 1.6 % with the ladder, so the peak is centred, and the divider set back to 1.200 V. The curvature's shares were found with the sign-off's ngspice settings: VEB of the pnp -0.74 uV/C2, the amplifier's systematic offset -0.48 uV/C2, the PTAT term under 0.05 uV/C2 (failure note on the off-centre peak). No curvature correction was added.
     - tempco on the extracted core at tt, 25.6 ppm/C in the clean-clone CI run at commit 600391d, done. The extracted curve peaks near 52 C, where the schematic of commit 34fa650 peaked at 33.9 C; that shift has not been traced (failure note on the off-centre peak).
   * - R4-4
     - The drawn core was 554 um by 263 um (145,880 um2), and its divider of long units filled about 40 % of it beside empty space.
     - medium
     - The core redrawn for the trim with the divider folded beside the tap mux, the mirror load in four rows of one stack and the resistor units at a 1.4 um pitch.
     - The goal bgr_core.area_um2 of ``signoff/bgr_core.toml`` (at most 90,000 um2), 84,076 um2 (285 um by 295 um) in the clean-clone CI run at commit 600391d, done.
   * - R4-5
     - ``.ci/run`` installed pytest with ``python3 -m pip install``, which stops at once on Debian's own python3 (externally managed).
     - low
     - pytest goes into a virtual environment in ``build/venv``, made by whichever python3 comes first, with python3-venv installed through apt where it is missing.
     - ``.ci/run`` on a clean clone of commit 600391d with an empty HOME and Debian's own python3 (3.13, externally managed, which refuses ``pip install``) first on PATH: build/venv was made from it, pytest installed there, and ``make test`` ran 165 tests, all passed. Done.
   * - R4-6
     - With cont high a dip below the gate's threshold latches the hold switch open, and the latch clears only when en falls, which never happens in continuous mode.
     - medium
     - The sequencer now sees latched (R4-2). The continuous mode is not built yet.
     - Open. The continuous bench with a dip and its case in the logic bench come with the continuous mode.
   * - R4-7
     - A tap moving along the ladder also moves the branch current's ratio, so equal segments give steps that grow 1.36 times across the range, and segments shorter than a unit are mostly head resistance.
     - medium
     - 63 graded segments, eight lengths from 1.66 um at the top to 0.95 um, about 150 ohm each, and a range of at least ±3.75 %. The segments' head resistance is not budgeted on its own. Its TC is inside trim_accuracy, which reads every sample at 0 C, 27 C and 70 C.
     - trim_step, trim_monotonic, trim_range_low and trim_range_high on the extracted core at tt, ss and ff in the clean-clone CI run at commit 600391d: steps of 1.564 mV to 1.639 mV over the three corners, rising at every code, and a range of -4.26 % to -4.27 % at code -32 and +4.09 % to +4.11 % at code +31, done.
   * - R4-8
     - At an offset sigma of 0.5 mV the error from trimming out the offset sums to 0.52 %, over 0.5 %. A code computed from one step misses by up to 1.6 steps at the ends, and a trim read at one supply hides the line shift.
     - medium
     - The offset is judged as measured (amp_offset_sigma, 30 samples at tt), and the trimmed error is read in each sample rather than summed from a budget. The trim bench searches the code by successive approximation at 27 C and 1.8 V in each sample and reads VREF at 0 C, 27 C and 70 C and at 1.7 V, 1.8 V and 1.9 V. The datasheet tells you to compare the two codes nearest to the one computed from the table.
     - trim_accuracy and trim_code_inside over 30 samples at tt, ss and ff on the extracted core in the clean-clone CI run at commit 600391d: a largest error of 3.33 mV (tt), 3.09 mV (ss) and 3.20 mV (ff), within the 6 mV, and codes from -9 to +4, done. The stretch row at 3 mV is missed at every corner.
   * - R4-9
     - A cont pulse shorter than a tick, seen at the last sleep count, starts a refresh whose trg never rises, and a rise of cont is seen one to two sleep ticks late.
     - medium
     - None yet. The continuous mode is not built.
     - Open. The logic bench and the continuous bench come with the continuous mode.
   * - R4-10
     - A register that resets to 000000 and takes its fused code after boot puts the power-up sample about 4 % off, and a later code reaches VREF only at the next refresh.
     - medium
     - All pins low is the untrimmed ratio (two's complement, trim5 inverted inside the core). The datasheet says that the code must be valid before por releases and that a later change reaches VREF at the next refresh.
     - function_trim_ends (the whole circuit from power-up at codes -32 and +31) and trim_change_in_sleep (code 0 to +31 in sleep) at tt, with the refresh sequence checked, in the clean-clone CI run at commit 7e52acb: -0.029 mV at code -32 and -0.010 mV at +31, and -0.0012 % after the change to +31, met. Done (failure note on the trim pins' zero-volt source, which had kept these runs from ending).
   * - G1
     - At 1.7 V the power-up overshoot latched the gate in 4 of 60 mismatch runs, and VREF held near 1.33 V kept later samples out.
     - high
     - References frozen when trg rises. A repeat ignores VREF.
     - gate_power_up_refresh, gate_dip_sample, gate_high_vref_repeat.
   * - G2
     - A gate that compares with vbg alone lets a sample through when a dip before trg has pushed the core out of regulation. At 0 C the core relaxes and vbg swings to 0.5 V to 1.0 V. Two of 15 dip runs at tt moved VREF by +82.6 mV and -65.1 mV.
     - high
     - A second comparator on VREF, frozen at the rise of trg (G1).
     - gate_dip_sample at tt, ss and ff (45 runs), in the clean-clone CI run at commit 483878d, done.
   * - G3
     - supply_gate_threshold was judged with ib_core into a diode of W/L 1, where the core's diode is a stack of four 1.5/1.5 units. In the whole circuit the gate carried about four times the bench's bias and opened at 1.58 V to 1.63 V.
     - medium
     - The bench copies the core's diode stack, and MBC is 0.42/4.
     - supply_gate_threshold, 1.5014 V to 1.5824 V over 30 samples, in the clean-clone CI run at commit 483878d, done.
   * - G4
     - The gate's reference to vbg is held from the rise of trg, so in continuous mode, where trg stays high, it would droop and the dip protection would fade.
     - low
     - None yet. The gate must track vbg again from time to time in continuous mode.
     - Pending as continuous_mode.
