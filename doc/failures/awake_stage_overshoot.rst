Power-up overshoot with a smaller output stage
==============================================

To bring the core's awake current within 4 uA at the fast crossings, ib_core was trimmed by a twentieth, the supply gate's copy of it rescaled, and the output stage given six push units. With those sources ``core_wake`` at ff_hot_low and ff_high_rc drew 3.41 uA and 3.89 uA awake, within the budget. The whole circuit then failed at ss: in ``startup`` VREF after the first refreshes read 1.2872 V, over the 1.242 V of function_corners (ff read 1.1940 V; tt was not run). The power-up sample overshot, and the supply gate, which compared the supply divided by 5 units over 15 with VREF, the node being charged, read the high sample as a low supply, latched the hold switch open and kept the high sample on the hold node. That reading of the gate came later (failure note on the gate that held a high sample); at the time the overshoot was put down to the weaker sink of the output stage.

The output stage, ib_core and the supply gate's copy were returned to their earlier sizes, so the awake current at the fast crossings is not mended. The raised trip of the start-up's out inverter and the larger mirror of ptat_ref were kept. The commits of these steps were lost with their machine before they landed, and the kept changes came into main in one commit with the lift of d1, so no commit names the steps here. The circuit with both kept and the output stage restored, before the lift of d1, was run afterwards: core_wake over 30 mismatch samples at ss (failure note on the wake-time spread) and at the fast crossings (failure note on the awake current at the fast crossings).
