Unnamed stack nets in the extracted core
========================================

With the powered-up nodesets in place, core_dc stopped on the extracted core with a nodeset syntax error. ngspice first warned of nodesets on nodes that do not exist (xdut.m3a_1 to xdut.m4b_3). The inner nets of the four mirror-load stacks carried no label, and extraction named them by position, so the nodesets of the schematic's names found nothing.

The layout script now labels every link between two stack members on metal2 with its schematic name (m3a_1 to m4b_3 and mb0_1 to mb0_3). LVS still matches, and core_dc solves from the nodesets alone at tt, ss and ff.
