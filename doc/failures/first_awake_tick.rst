Short first awake tick
======================

The first awake tick after fast rose was 8 to 15 % shorter than the rest. When fast turned the ib_fast branch on, the drain of the ptat_ref sink jumped up from 0 V and kicked the shared gate line of the mirror by about 32 mV.

The ib_fast sink now has L = 2 um, which cuts its drain-to-gate coupling, and a 1 pF MIM capacitor holds the gate line.
