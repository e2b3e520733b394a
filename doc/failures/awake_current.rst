Awake current above the budget
==============================

The core drew 5.4 uA while en was high at tt (3.5 to 7.5 uA over mismatch) against 4 uA in the current budget. The output source M6 was a fixed 4 uA, sized for the worst mismatch sample, and M5 sank whatever the branches and the divider did not take.

The output stage is now push-pull. A 1/8 copy of M5 (MAB1 and its diode MAB2) feeds three units (MAB3) into the load diode of M6, so a rise in the M5 current pulls the M6 gate back and the surplus stays small. The bias and output devices are repeated single-finger units, so every ratio is set by a count of units. core_wake prints the awake current, and core_awake_current holds the nominal core to the 4 uA of the budget at tt. On the schematic at commit 36dc146, core_wake at tt read 3.48 uA on the nominal circuit. Over 30 mismatch samples at tt (core_wake, seeds 1 to 30) it ranged from 3.10 to 3.94 uA, with a mean of 3.48 uA and a standard deviation of 0.19 uA.

On the nominal circuit the awake current is 2.85 uA at ss and 4.32 uA at ff (core_wake, commit a9ed226). The ff figure is above 4 uA. The budget is stated at typical only, so no row judges it.
