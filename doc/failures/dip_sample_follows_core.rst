High sample held after a shallow dip at ff
==========================================

``make dips`` at commit f3e8d9b met all 18 dips, but the dip to 1.45 V across trg at ff (1.9 V, 70 C) left VREF 9.26 mV above its value before the dip 2 ms after the supply returned, against 0.84 mV for the same dip before the supply gate's divider was changed. The run's waveforms show vbg rising to about 1.208 V while the supply fell, and VREF held at 1.2044 V after trg, until the next refresh.

Cause: the supply gate opens the hold switch only once the supply falls below its threshold, VREF / 0.8 (about 1.52 V). While the supply falls from 1.9 V to that level the switch is closed and the hold node follows the core, whose output rises as its supply collapses. With the first divider (VREF / 0.75, about 1.6 V) the switch opened earlier in the fall. The divider was changed because the first one held a high power-up sample (failure note on the gate that held a high sample).

Fix: none in this release. The case is within the 1 % that the dips are judged by, and the next refresh restores VREF. A gate that also reacts to the supply's slope would close it. It stands as design review C3.
