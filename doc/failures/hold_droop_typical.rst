Droop at typical larger than the model's
========================================

In the refresh_period run of the clean-clone CI run at commit 27d109c, VREF at tt fell linearly from 1201.08 mV, 0.2 ms after en fell, to 1199.67 mV before the next en rise, 0.147 mV/ms or about 1.7 pA out of the 12.2 pF hold node. At ff and 70 C, in the hold run of the same CI run, the hold node gained 0.015 mV/ms. The model takes the hold node's leakage from hold_switch and its load with the switch open and vbg at 0 V, and gives 31 fA at 27 C and a hold error of 0.065 mV at tt.

Cause: the simulator, not the circuit. refresh_period set no gmin, so ngspice's default of 1e-12 S sat across each of the hold node's three NMOS and three PMOS junctions. hold_switch alone, open, with vbg at 0 V and 2 pF of load at tt, loses 0.150 mV/ms with the default gmin and 0.003 mV/ms with gmin at 1e-15. The leakage runs of the model had used a gmin of 1e-18 from the start (note on false hold-node leakage from gmin), which is why the model and the whole circuit disagreed.

Fix: every bench that holds a node for more than a few microseconds, and every run that measures a current below about 1 nA, sets gmin to 1e-15 or less, with the refresh sequence still checked. In the refresh_period run at tt with gmin at 1e-15 (``signoff sim signoff/giasr.toml refresh_period --corner tt`` at commit 81c0f57), VREF moved by -0.006 mV from 0.2 ms after en fell to the next en rise, with 3 refreshes checked. The refresh period rose from 9.83 ms to 10.19 ms and the average current fell from 85.0 nA to 82.3 nA, because the default gmin had also loaded the replica's and the oscillator's picoampere nodes. The droop is now the project row droop_typical (at most 0.3 mV). This closes design review M1.
