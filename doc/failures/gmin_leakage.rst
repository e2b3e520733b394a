False hold-node leakage from gmin
=================================

The first leakage runs of the hold switch gave about 2 pA at every corner. That was ngspice's default gmin of 1e-12 S across the junctions, together with an abstol that hides currents below a picoampere. The true leakage is 0.03 pA at tt 27 C and 0.5 pA at ff 70 C.

Leakage runs of the hold switch use gmin = 1e-18, abstol = 1e-17 and reltol = 1e-5. The hold bench sets gmin = 1e-15, so the false droop over its run stays well below the hold error limit.

After the holding benches, nine shorter decks still kept the default gmin: core_empty_hold, core_late_bias, core_wake, line, osc_awake, por_dip, por_trip, ptat_start and supply_gate. In core_wake the sleeping core's supply current read 0.48 nA at tt, nearly all of it gmin across the core's junctions; with gmin at 1e-15 it reads 0.022 nA (``signoff sim`` of core_wake at tt at commit 3c9dd08). Fix: every transient deck now sets gmin to 1e-15, and each of the nine met its rows at tt after the change (supply_gate at the commit that set its gmin, threshold 1.554 V at 0 C and 1.517 V at 70 C).
