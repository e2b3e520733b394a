Transient fallback read as the core operating point
===================================================

In the first whole run of the core's own sign-off, core_dc read 0.992 V at ss on the extracted core, and 0.676 V on the schematic at the same corner. Every attempt of the operating point had failed, and ngspice's transient fallback had run its default 10 us, far shorter than the time the 5 nA bias needs to charge its nodes. The bench printed that unsettled state as a figure.

The core's benches now start from the powered-up state in their nodesets, with gmin stepping, source stepping and the transient fallback turned off, and a run whose operating point fails gives no figure. core_dc then solves from the nodesets alone on the extracted core and reads 1.2009 V at tt, 1.2015 V at ss and 1.1962 V at ff.
