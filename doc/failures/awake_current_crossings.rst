Awake current over the budget at the fast crossings
===================================================

The current budget gives the core 4 uA while en is high, at tt, 1.8 V and 27 C, and the row core_awake_current judges it there. At the fast crossings the nominal core drew more: 4.37 uA at ff, 1.7 V, 70 C with low resistance and capacitance (ff_hot_low), and 4.02 uA at ff, 1.9 V, 70 C with high resistance and capacitance (ff_high_rc), in ``core_wake`` on the extracted core on the sources of the commit that adds this note (``signoff sim`` with the crossing corners of ``scripts/crossings.py`` and ``--samples 0``).

Where the current goes
----------------------

Device currents read at the end of a copy of the ff_hot_low run on the schematic before the lift of d1, whose awake circuit is the same (4.37 uA in all): M6 sources 3.21 uA, of which the two pnp branches and the divider take about 2.78 uA and M5 sinks about 0.43 uA; the tail draws 0.48 uA; the class-AB bias (MBA, MPL0, MAB2 and MAB3) 0.51 uA; the start-up's sense copies 0.12 uA; the ib_core diode 0.03 uA. The branches are PTAT by design and their resistors are at their low corner, so they alone are 13 % above their value at tt. The most that M6 can source is 16 times the MNB1 current, about twice the load at every corner, because ib_core, which sets it, spreads by about 15 % (sigma) over mismatch and the core must not starve in a low sample.

Attempts
--------

1. ib_core trimmed by a twentieth, MNB1 at six units and six push units (the note on the power-up overshoot with a smaller output stage): 3.41 uA at ff_hot_low and 3.89 uA at ff_high_rc, but the power-up sample at ss overshot to 1.2872 V and was held. Undone.
2. Six push units and MNB1 at six units, with the lift of d1 in place (scratch copy of the sources of the commit that adds this note, layout redrawn, DRC and LVS clean): 3.97 uA at ff_hot_low and 3.50 uA at ff_high_rc on the extracted core. The weaker output stage slewed out more slowly after the kick: core_wake on the nominal circuit read 23.3, 21.0 and 18.9 us at ss, tt and ff, and over 30 mismatch samples at most 27.7 us at ss (sample 15) and 28.5 us at tt (sample 15), over the 25 us of core_wake_mismatch; and ``startup`` at ss read 1.2792 V, a power-up sample held high again, by the supply gate with its first divider (failure note on the gate that held a high sample). Not kept.
3. MNB1 at six units alone, three push units kept (the same scratch sources, schematic): 4.16 uA at ff_hot_low and 3.79 uA at ff_high_rc, still over 4 uA, and core_wake at ss 14.0 us on the nominal circuit. Not kept, because it does not bring the crossing within the budget and it takes headroom from M6 in the samples with the least ib_core.

The crossing stays over the budget
----------------------------------

What the core can give up at ff_hot_low without slowing its wake is the M5 surplus and part of the class-AB bias, about 0.2 uA (attempt 3), which leaves it near 4.2 uA. Going further needs either a bias current with far less spread than ib_core, so that M6 needs less headroom, or larger resistors in both branches and the divider, with a new resistor array; neither is part of this change. The row core_awake_current is met at tt (3.64 uA on the extracted core). The crossing stands in the pending list as crossing_core_awake_current with its best figure, 4.37 uA at ff_hot_low in the kept design.
