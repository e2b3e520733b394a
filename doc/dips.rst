Supply dips
===========

Each case runs the whole circuit (every analog block as transistors and the sequencer as standard cells)
through a 100 us supply ramp and one dip with 10 us edges. Deep dips start 200 us after the power-up
refresh ends, in sleep. Shallow dips reach their low level as the first ordinary refresh raises trg.
VREF must stay within 1 % of its value before the dip from 2 ms after the supply returns.

The table was written by ``make dips`` (``scripts/dips.py``) at commit 68f456a.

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
     - 0.371
     - -0.05
     - met
   * - tt
     - 1.335
     - 0.900
     - 200
     - yes
     - no
     - 0.452
     - -0.04
     - met
   * - tt
     - 1.335
     - 0.500
     - 20
     - yes
     - no
     - 0.293
     - -0.07
     - met
   * - tt
     - 1.335
     - 0.500
     - 200
     - yes
     - no
     - 0.296
     - -0.06
     - met
   * - tt
     - 1.335
     - 1.385
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - tt
     - 1.335
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ss
     - 1.381
     - 0.900
     - 20
     - yes
     - no
     - 0.000
     - 0.09
     - met
   * - ss
     - 1.381
     - 0.900
     - 200
     - yes
     - no
     - 0.832
     - -0.37
     - met
   * - ss
     - 1.381
     - 0.500
     - 20
     - yes
     - no
     - 0.650
     - 0.09
     - met
   * - ss
     - 1.381
     - 0.500
     - 200
     - yes
     - no
     - 0.652
     - 0.09
     - met
   * - ss
     - 1.381
     - 1.431
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ss
     - 1.381
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ff
     - 1.233
     - 0.900
     - 20
     - yes
     - no
     - 0.221
     - 0.03
     - met
   * - ff
     - 1.233
     - 0.900
     - 200
     - yes
     - no
     - 0.228
     - 0.03
     - met
   * - ff
     - 1.233
     - 0.500
     - 20
     - yes
     - no
     - 0.146
     - 0.03
     - met
   * - ff
     - 1.233
     - 0.500
     - 200
     - yes
     - no
     - 0.156
     - 0.03
     - met
   * - ff
     - 1.233
     - 1.283
     - 20
     - no
     - yes
     - 0.000
     - -0.84
     - met
   * - ff
     - 1.233
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.14
     - met
