NMOS length limit at the ss corner
==================================

The resistor string of ptat_ref was first drawn as nfet_01v8 units of W/L 0.42/20. At the ss corner every transient stopped with "timestep too small". The ss model's parameter check gives a negative Pclm for a 0.42 um wide device at L of 19 um or more, so the device equations break down there.

The string now uses 60 units of W/L 0.42/16 in series, which keeps the same total resistance inside the range where the model is valid.
