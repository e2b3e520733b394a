Supply dips
===========

Each case runs the whole circuit (every analog block as transistors and the sequencer as standard cells)
through a 100 us supply ramp and one dip with 10 us edges. Deep dips start 200 us after the power-up
refresh ends, in sleep. Shallow dips reach their low level as the first ordinary refresh raises trg.
VREF must stay within 1 % of its value before the dip from 2 ms after the supply returns.

The table was written by ``make dips`` (``scripts/dips.py``) at commit f3e8d9b.

.. list-table::
   :header-rows: 1

   * - Corner
     - por trip (V)
     - Dip to (V)
     - Length (us)
     - por reset
     - Overlaps trg
     - Recovery (ms)
     - Error after 2 ms (mV)
     - Result
   * - tt
     - 1.335
     - 0.900
     - 20
     - yes
     - no
     - 0.390
     - -0.04
     - met
   * - tt
     - 1.335
     - 0.900
     - 200
     - yes
     - no
     - 0.530
     - 0.03
     - met
   * - tt
     - 1.335
     - 0.500
     - 20
     - yes
     - no
     - 0.297
     - -0.06
     - met
   * - tt
     - 1.335
     - 0.500
     - 200
     - yes
     - no
     - 0.292
     - -0.06
     - met
   * - tt
     - 1.335
     - 1.385
     - 20
     - no
     - yes
     - 0.000
     - -0.23
     - met
   * - tt
     - 1.335
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.23
     - met
   * - ss
     - 1.381
     - 0.900
     - 20
     - yes
     - no
     - 0.000
     - -0.37
     - met
   * - ss
     - 1.381
     - 0.900
     - 200
     - yes
     - no
     - 0.999
     - -0.41
     - met
   * - ss
     - 1.381
     - 0.500
     - 20
     - yes
     - no
     - 0.791
     - -0.37
     - met
   * - ss
     - 1.381
     - 0.500
     - 200
     - yes
     - no
     - 0.756
     - -0.36
     - met
   * - ss
     - 1.381
     - 1.431
     - 20
     - no
     - yes
     - 0.000
     - -0.21
     - met
   * - ss
     - 1.381
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.21
     - met
   * - ff
     - 1.232
     - 0.900
     - 20
     - yes
     - no
     - 0.222
     - -0.16
     - met
   * - ff
     - 1.232
     - 0.900
     - 200
     - yes
     - no
     - 0.244
     - -0.16
     - met
   * - ff
     - 1.232
     - 0.500
     - 20
     - yes
     - no
     - 0.136
     - -0.16
     - met
   * - ff
     - 1.232
     - 0.500
     - 200
     - yes
     - no
     - 0.154
     - -0.17
     - met
   * - ff
     - 1.232
     - 1.282
     - 20
     - no
     - yes
     - 0.000
     - -0.90
     - met
   * - ff
     - 1.232
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - 9.26
     - met
