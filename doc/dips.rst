Supply dips
===========

Each case runs the whole circuit (every analog block as transistors and the sequencer as standard cells)
through a 100 us supply ramp and one dip with 10 us edges. Deep dips start 200 us after the power-up
refresh ends, in sleep. Shallow dips reach their low level as the first ordinary refresh raises trg.
VREF must stay within 1 % of its value before the dip from 2 ms after the supply returns.

The table was written by ``make dips`` (``scripts/dips.py``) at commit 9c8bb66.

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
     - 1.319
     - 0.900
     - 20
     -
     -
     -
     -
     - run failed: dip at tt failed:
   * - tt
     - 1.319
     - 0.900
     - 200
     -
     -
     -
     -
     - run failed: dip at tt failed:
   * - tt
     - 1.319
     - 0.500
     - 20
     - no
     - no
     - 0.710
     - 5.28
     - met
   * - tt
     - 1.319
     - 0.500
     - 200
     - no
     - no
     - 2.300
     - -15.70
     - missed
   * - tt
     - 1.319
     - 1.369
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - tt
     - 1.319
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ss
     - 1.366
     - 0.900
     - 20
     - yes
     - no
     - 0.000
     - 0.09
     - met
   * - ss
     - 1.366
     - 0.900
     - 200
     - yes
     - no
     - 0.843
     - -0.37
     - met
   * - ss
     - 1.366
     - 0.500
     - 20
     - no
     - no
     - 0.996
     - 3.17
     - met
   * - ss
     - 1.366
     - 0.500
     - 200
     - no
     - no
     - 1.022
     - 4.72
     - met
   * - ss
     - 1.366
     - 1.416
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ss
     - 1.366
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.20
     - met
   * - ff
     - 1.216
     - 0.900
     - 20
     -
     -
     -
     -
     - run failed: dip at ff failed:
   * - ff
     - 1.216
     - 0.900
     - 200
     -
     -
     -
     -
     - run failed: dip at ff failed:
   * - ff
     - 1.216
     - 0.500
     - 20
     - yes
     - no
     - 0.051
     - 0.10
     - met
   * - ff
     - 1.216
     - 0.500
     - 200
     -
     -
     -
     -
     - run failed: dip at ff failed:
   * - ff
     - 1.216
     - 1.266
     - 20
     - no
     - yes
     - 0.000
     - -1.21
     - met
   * - ff
     - 1.216
     - 1.450
     - 20
     - no
     - yes
     - 0.000
     - -0.14
     - met
