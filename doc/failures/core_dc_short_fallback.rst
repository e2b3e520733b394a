Short transient fallback of the core operating point
====================================================

In the first whole run of the core's own sign-off, core_dc read 0.992 V at ss on the extracted core, and 0.676 V on the schematic at the same corner. Every attempt of the operating point had failed, and ngspice's transient fallback had run its default 10 us, far shorter than the time the 5 nA bias needs to charge its nodes. The value was a state on the way up, not the operating point.

The core's sign-off configuration now sets `optran 1 1 1 1u 2m 100u` in its spice init, a 2 ms power-up with a 100 us supply ramp. core_dc then reads 1.2009 V at tt, 1.2015 V at ss and 1.1962 V at ff on the extracted core, the same to 0.1 mV as on the schematic. The project's main configuration still uses the default fallback.
