Awake current above the budget
==============================

The core drew 5.4 uA while en was high at tt (3.5 to 7.5 uA over mismatch) against 4 uA in the current budget. The output source M6 was a fixed 4 uA, sized for the worst mismatch sample, and M5 sank whatever the branches and the divider did not take.

The output stage is now push-pull. A 1/8 copy of M5 (MAB1 and its diode MAB2) feeds three units (MAB3) into the load diode of M6, so a rise in the M5 current pulls the M6 gate back and the surplus stays small. The bias and output devices are repeated single-finger units, so every ratio is set by a count of units. The awake current at tt and its spread over 30 samples are printed by core_wake and held by core_awake_current.
