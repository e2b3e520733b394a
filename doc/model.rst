Behavioural model
=================

The behavioural model of Giasr, ``model/giasr.sv``, is a real-number SystemVerilog module that runs in Icarus Verilog. It holds the equations of the analog blocks and instantiates the real sequencer, ``rtl/refresh_seq.sv``, clocked by its own model of the oscillator, so the refresh sequence is that of the RTL. It carries the records that are too long for a transistor run: the average supply current over 100 refresh periods and the hold error over the whole temperature range.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd
     - input real
     - supply in volts
   * - temp
     - input real
     - die temperature in degrees Celsius
   * - trim
     - input logic [5:0]
     - trim code, two's complement with trim[5] the sign, all low for the untrimmed VREF
   * - vref
     - output real
     - the hold node in volts
   * - idd
     - output real
     - supply current in amperes
   * - clk, rst_n, en, trg, fast, latched
     - output logic
     - the nets of the sequencer

Equations
---------

Every polynomial is taken about 27 C and 1.8 V, with dT the temperature less 27 C.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Fitted from
   * - core output
     - vbg = (v0 + v1 dT + v2 dT²) + (s0 + s1 dT + s2 dT²)(vdd − 1.8)
     - operating points with en high at 0, 27 and 70 C and at 1.7 V, 1.9 V and the corner's supply (``awake_op.sp``)
   * - trim
     - vbg is scaled by 1 + t1 c + t2 c² + t3 c³, with c the signed code
     - operating points with en high at codes -32, -24, -16, -8, 0, 8, 16, 24 and 31, at the corner's temperature and supply (``trim_op.sp``)
   * - sample
     - while trg is high, vref settles toward vbg with the time constant sample_tau_s
     - the re-sample of a hold node pushed 41 mV high (``sample_step.sp``)
   * - sample step
     - when trg falls, vref moves by step(T), which includes the fall of en one tick later
     - the step from the powered-up state (``sample_step.sp``)
   * - droop
     - dvref/dt = Ihold(T) / CH, with Ihold(T) = 1 fA · sinh(h0 + h1 dT + h2 dT²) the net current into the hold node
     - operating points of hold_switch and its load with the switch open and vbg at 0 V (``hold_leak.sp``), and CH from a 0.5 pC test charge (``sample_step.sp``)
   * - sleep tick
     - Qsleep(T) / (ib_osc(T) + ileak(T))
     - transients of relax_osc with ptat_ref, leak_replica and por (``timer.sp``), and the currents of ``awake_op.sp``
   * - awake tick
     - Qawake(T) / ib_fast(T)
     - the same runs
   * - bias currents
     - ib_osc, ib_fast and ileak are each exp(l0 + l1 dT + l2 dT²)
     - ``awake_op.sp`` at the corner's supply
   * - supply current
     - idd = isleep(T) + ifast(T) while fast is high + icore(T) while en is high, plus the sequencer's charge at each rise of clk and the charge of the blocks' decay into sleep at each fall of en
     - the supply currents of bias, core, supply gate, hold switch and replica awake and 0.5 ms to 1 ms after en falls (``sleep_current.sp``), of relax_osc and por over whole ticks (``timer.sp``), and of the sequencer's gates (``sequencer.sp``)
   * - power-on reset
     - rst_n is low while vdd is below por_trip_v and until por_delay_s after vdd passes por_release_v
     - ``benches/por_trip.sp``
   * - supply gate
     - latched rises when vdd is below gate_trip_v while trg is high, and falls when en falls. While it is high the hold node does not follow vbg, and the sample step comes as it rises.
     - the supply at which the gate opens the hold switch (``benches/supply_gate.sp``)

The hold leakage is fitted through asinh because it changes sign where the switch's channel leakage and the junction leakage of the hold node balance. Its operating points put vbg at 0 V, the state that the leakage replica copies. In a real hold vbg decays from 1.2 V over milliseconds, so the model's droop is an upper bound.

The bias currents and the tick charges are taken at the corner's supply, so the timer and the supply current do not follow vdd.

The trim's scale has no constant term, so code 0 gives the core output of the other fits exactly. It is fitted at the corner's temperature and supply and applied at every temperature and supply, so the model does not carry the change of TC that a trimmed code brings. The ladder's graded segments give steps of 1.56 mV to 1.62 mV at tt, which a cubic follows to within 0.074 mV at every code (operating points at all 64 codes at tt, nine of them fitted).

Parameters
----------

The model has no default for any fitted value. Each is read at time 0 from a plusarg of its own name, such as ``+ch_f=1.22e-11``, and a value that is missing is reported and stays NaN, so that the outputs that use it read NaN. A bench that is not a fit can give the ticks directly with ``+tick_sleep_s`` and ``+tick_awake_s``, in which case the timer's own values are not needed, or set any value later by hierarchical assignment. ``tests/cases/model_hand.args`` holds a hand-made set for the tests.

The model bench
---------------

The bench ``model`` in ``signoff/giasr.toml`` runs ``scripts/model.py`` once for each corner. The script runs the decks in ``benches/model/`` with the corner's header and netlist, fits the values with ``scripts/model_fit.py``, writes them to ``icarus/model.args`` in the run folder, and runs ``model/giasr_records.sv`` in Icarus. It then runs its own transistor run of the held VREF (``held_vref.sp``): bgr_core, hold_switch, the supply gate and the 2 pF load, through a real sample sequence timed by the corner's awake tick and 1 ms of hold, with the step control of the whole-circuit benches. It makes the same run with the trim pins tied for codes -32 and +31, and runs the model at each of those codes (``+trim_code`` and ``+held_only`` of ``giasr_records.sv``) for its held VREF alone. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - vref_error_mv
     - the model's held VREF against the transistor run, at the same time after the fall of trg
     - model_agreement
   * - vref_error_ends_mv
     - the same at codes -32 and +31, the worse of the two
     - model_agreement_trim_ends
   * - iavg_na
     - average supply current over 100 refresh periods at the corner's supply and temperature
     - model_average_current
   * - hold_error_mv
     - worst hold error over 0 C to 70 C in 10 C steps, the largest deviation of vref from the sampled vbg from each fall of trg to the next rise, over two hold intervals at each temperature
     - model_hold_error
   * - period_ms, hold_error_temp_c
     - the refresh period of the average, and the temperature of the worst hold error
     - none

You can run it at one corner with ``signoff sim signoff/giasr.toml model --corner tt -j 1 --out build/model_tt``. The bench runs up to four of its ngspice decks at once, each on one thread in a folder of its own: first the block decks, which do not depend on one another (the timers wait for the awake operating points), then the three transistor runs of held VREF. At tt, beside six other runs on eight cores, it took 3.5 minutes with its figures unchanged (``signoff sim`` on the sources of commit a7db2c6); one deck at a time it had taken 12.6 to 18.2 minutes a corner, most of it in the sample step, sequencer and held VREF runs.

The timer runs start from the operating point of the settled bias and replica, so the model's ticks are those of a circuit that has slept for a long time. The whole-circuit bench refresh_period reads the first ordinary period after power-up, while the bias and the replica are still settling, and its period at tt is about 5 % longer.

Results
-------

These figures come from ``signoff sim signoff/giasr.toml model --corner C -j 1`` at each corner, on the circuit of this branch with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_error_mv
     - iavg_na
     - period_ms
     - hold_error_mv, at
     - run time
   * - tt, 1.8 V, 27 C
     - 0.020
     - 86.5
     - 9.38
     - 0.065, 70 C
     - 2 min 16 s
   * - ss, 1.7 V, 0 C
     - 0.014
     - 70.9
     - 11.35
     - 0.101, 70 C
     - 2 min 13 s
   * - ff, 1.9 V, 70 C
     - 0.078
     - 128.6
     - 5.46
     - 0.250, 70 C
     - 2 min 10 s

At tt the whole-circuit bench refresh_period gave 85.0 nA over a period of 9.83 ms, in the run that the README names.

Planted fault
-------------

The fault replica_mirror_wide (``tests/faults/replica_mirror_wide.patch``) draws the output device of the replica's mirror 200 um wide where 20 um is meant, so ileak is ten times too large. At ff the sleep tick at 70 C falls from 541 us to 125 us, the refresh period from 5.46 ms to 1.30 ms, and the model's average current rises to 339 nA, which fails model_average_current. The transistor row average_current runs at tt alone, where ileak is far smaller, and was not run on the fault.

A hold switch NMOS at the minimum length of 0.15 um, with the replica left at 4 um, was tried first and is not a planted fault. In a run of the model bench at ff on a patched scratch copy of the model's sources, made before commit 9952345, its net hold leakage at 70 C rose from 0.49 pA to 2.86 pA, and the model's worst hold error from 0.250 mV to 1.255 mV, which is still within the 2 mV of model_hold_error. Its operating point puts vbg at 0 V, so a real hold leaks less.
