Sample taken during a dip above the por trip
============================================

The first-cut por trips at 1.17 V to 1.39 V over the corners, on a falling supply, while the core needs about 1.5 V to 1.6 V to hold its output. A dip to 1.3 V during trg was missed by por, so the hold node sampled a core without headroom, and the low VREF was held until the next refresh, 9.45 ms later at tt.

A supply gate now sits between the sequencer's trg and the hold switch. While en is high it compares VDD, divided by 5 res_high_po units over 20, with the held VREF, and it opens the switch at once when VDD falls below VREF / 0.8 (1.52 V to 1.56 V on the nominal circuit). It first divided by 5 units over 15, for VREF / 0.75; the failure note on the gate that held a high sample says why that changed. A low supply during trg latches the switch open until en falls, because the core may still be recovering when the supply returns. The held value of the previous refresh then stays on the node. The divider, the comparator and its bias are switched off by en, so the gate draws about 0.3 uA while awake and only leakage in sleep.
