The supply gate held a high power-up sample
===========================================

``make crossings`` on the circuit of commit c9a4eb9 ran the whole circuit at ff, 70 C and 1.7 V with low resistance and capacitance, and VREF read 1.2772 V after the first refreshes, over the 1.242 V of function_corners; at commit 5e03f95 the same run had read 1.1944 V. The run's waveforms (VREF, vbg, en and trg) showed the sequence. The core had settled at 1.1949 V before trg. When trg closed the hold switch onto the empty hold node, vbg fell to about 0.3 V, the core recovered with an overshoot, and VREF followed it to 1.2773 V; the switch then opened while trg was still high, and it stayed open through the ordinary refresh that followed, with vbg back at 1.1947 V.

The supply gate compares the supply, divided by 5 units over 15, with VREF, the node that the switch is charging. During trg a VREF above 0.75 times the supply reads as a low supply, so at 1.7 V an overshoot above about 1.275 V latched the switch open, and the high sample then kept the gate shut at every later refresh. ``core_empty_hold`` with its peak read out in a copy of the deck put the overshoot of vbg during the power-up sample at 1.267 V on the extracted core of commit c9a4eb9 and 1.264 V at commit 5e03f95, at that crossing; the schematic read 1.254 V with and without the lift of d1 and 1.252 V with the earlier inverter trip and mirror of ptat_ref. So the margin was about 10 mV before the core's changes and was used up by them, not made by any one of them.

Fix: the divider is now 5 units over 20, so the gate opens below VREF / 0.8. ``signoff sim signoff/giasr.toml supply_gate`` at tt, ss and ff puts the threshold at 1.51 V to 1.56 V on the nominal circuit and at 1.501 V to 1.581 V over mean and 3 sigma of 30 samples at 0 C and 70 C, about 50 mV above the 1.45 V at which the core still holds its output in its worst mismatch sample, and the level at which a sample latches the gate at 1.7 V rises to about 1.29 V at 0 C and 1.33 V at 70 C. The whole circuit at ff, 70 C and 1.7 V then read 1.1946 V (first sample 1.1948 V), and at ff, 1.9 V and 70 C 1.1958 V (``signoff sim signoff/giasr.toml startup --corner ff``, schematic of every block but the extracted core, at the sources of the commit that carries this note). The case stands as the project row function_fast_low_supply.
