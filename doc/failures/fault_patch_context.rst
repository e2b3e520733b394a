Planted fault that no longer applied
====================================

The same clean-clone run of ``.ci/run`` at commit d6e5e72 failed the miller_cap_small fault before any bench ran: its patch no longer applied to ``xschem/bgr_core.sch``, because the schematic that ``xschem/bgr_core.py`` types out had shifted by some 470 lines when the tail mirror lost 21 units. The patch is now made again from the generator: the slip is applied to the script and the layout script, the script writes the schematic, and the three differences form the patch. The code comment in the patched copy no longer states the capacitance, which the slip makes false.
