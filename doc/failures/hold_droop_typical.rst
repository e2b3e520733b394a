Droop at typical larger than the model's
========================================

In the refresh_period run of the clean-clone CI run at commit 27d109c, VREF at tt fell linearly from 1201.08 mV, 0.2 ms after en fell, to 1199.67 mV before the next en rise, 0.147 mV/ms or about 1.7 pA out of the 12.2 pF hold node. At ff and 70 C, in the hold run of the same CI run, the hold node gained 0.015 mV/ms. The model takes the hold node's leakage from hold_switch and its load with the switch open and vbg at 0 V, and gives 31 fA at 27 C and a hold error of 0.065 mV at tt. Its own transistor run of bgr_core, hold_switch and supply_gate, with the switch driven by trg directly, agreed with it within 0.020 mV 1 ms after the sample.

Cause: not found. The whole circuit drives the switch through the supply gate's output in sleep, and the sleeping core's vbg is set by the whole circuit, so either can bias the switch differently from the model's run. Neither has been probed yet.

Fix: none yet. hold_error (ff, 70 C) and average_current are met. The case stands as design review M1 and as model_droop_tt in the pending list, and the datasheet points the user to the whole-circuit figure.
