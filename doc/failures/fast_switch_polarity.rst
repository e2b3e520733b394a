Weak awake current through a PMOS switch
=========================================

relax_osc switches its ib_fast diode branch on only while fast is high. The first cut used a PMOS switch. Its source sat near 0.9 V with its body at VDD, so it barely conducted and the awake charge current was 13 nA instead of about 55 nA.

The switch is now an NMOS device, which is fully on at that node voltage.
