Floor current falling with temperature
======================================

The floor current of the refresh timer, ib_osc, fell by 20 % from 0 C to 70 C at tt (0.736 nA to 0.594 nA at 1.7 V) and rose by about 8 % for each 100 mV of supply. The resistor of the beta multiplier was a string of triode NMOS devices with their gates at VDD. Its resistance rose with temperature faster than kT/q, because the mobility falls, and its gate drive followed the supply.

The resistor string now takes its gate from a diode string of the same width, about twice its length, fed 1:1 from the PMOS mirror. The pair is a self-cascode structure. Its current is a fixed multiple of the specific current of the string, which scales with the mobility times the square of kT/q and therefore rises with temperature, and the supply no longer drives the gate. ib_osc is now taken through nine units of MN1 in series rather than one narrow device, so that it tracks the temperature behaviour of MN1 instead of a narrow-width threshold.

At tt, 1.8 V and 27 C the outputs keep their earlier values (ib_core 5.17 nA, ib_fast 56.6 nA, ib_por 1.15 nA, ib_osc 0.67 nA). ib_osc at 70 C over ib_osc at 0 C is 1.30 at tt, ss and ff (osc_floor_ptat). The start-up takes longer, 290 us, 353 us and 185 us at tt, ss and ff, within the 500 us of ptat_startup. ib_osc at tt and 0 C now rises by 3.3 % for each 100 mV of supply (0.579 nA at 1.7 V, 0.617 nA at 1.9 V).
