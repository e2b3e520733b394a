No reset from por in dips to 0.5 V
==================================

``make dips`` at commit 9c8bb66, judged again with the measurement of commit b9c4d56, found no reset from por in the dip to 0.5 V for 200 us. At tt VREF was 15.7 mV low 2 ms after the supply returned, and at ff en changed inside the dip with no clk edge. The dips to 0.9 V were all caught.

The block testbench ``benches/por_dip.sp`` holds ptat_ref and por on the supply of ``benches/dip.sp``, with a 100 us ramp and a dip with 10 us edges that starts at 700 us. It prints, for each dip, the supply at which rst_n fell below half the supply, and the time from the supply's return to the release. A dip counts as caught when rst_n is still low as the supply comes back and is released within the run. It also prints the sleep current of por (``idle_na``), read through a 0 V source in its supply once the delay capacitor is full. On por as it stood at commit b9c4d56 it gave:

=========  ============  =============  ============  =============  =========
corner     0.9 V, 20 us  0.9 V, 200 us  0.5 V, 20 us  0.5 V, 200 us  idle (nA)
=========  ============  =============  ============  =============  =========
tt         caught        caught         missed        missed         6.56
ss         caught        caught         missed        missed         4.60
ff         caught        caught         missed        caught         9.20
=========  ============  =============  ============  =============  =========

Cause
-----

The circuit of ``por_dip`` was run again with por's own nodes saved, on por at commit b9c4d56, through the dip to 0.5 V for 200 us at tt, ss and ff. The tt waveforms show the following. At 0.5 V the PMOS copies of ib_por have 0.5 V of gate drive, well short of the 0.82 V that carries 1 nA, so MPU gives trip no current. The falling edge pushed trip to -0.15 V, and it was still at -0.085 V at the end of the dip, so ok and done stayed at the supply. MPD, whose gate fell with ib_por, conducted backwards and carried the delay node from 0.92 V down to 0.66 V, which is still above the 0.41 V threshold of the delay comparator. When the supply came back, the ib_por line was lifted with VDD through its gate capacitance and stayed about 0.5 V below it for the whole 10 us edge. trip rose only to 0.28 V in that time, and once VDD passed about 1.3 V, MND pulled it low again. The delay node still read as done, so rst_n never fell.

ptat_ref did not have to restart. Its n1 node held 0.33 V on CN1 through the dip, and the bias was back within 10 us of the return. MRD's gate being limited to the supply did not hold the reset off either. At ff the warmer leakage lifted trip enough to pull ok low about 90 us into the dip, and MRD emptied the delay node with a gate voltage of 0.49 V at most, which is why the 200 us dip was caught at ff. At ss the delay node had reached only 0.56 V when the dip started, so it did not move at all, and it read as done on the return.

Attempts
--------

Each attempt was run with ``por_dip`` and ``por_trip`` at tt, ss and ff on a netlist of por edited from that of commit b9c4d56.

1. A diode-connected NMOS (MNS) under the source of the comparator input MNC raises the delay threshold to about 0.9 V, so the 0.6 V to 0.8 V that a deep dip leaves on the delay node reads as not done. CD went to 14 x 14 um to keep the release delay. Every dip gave a reset. The low level of wait then sat at 0.35 V to 0.4 V, and the done inverter drew 0.4 nA to 0.8 nA more in sleep. With the source of MDON moved onto the same node, the sleep current was back to 6.56, 4.60 and 9.19 nA, but rst_n fell only as the supply came back (at 1.56 V to 1.69 V), except in the 200 us dip at ff. At ss the 20 us dip to 0.5 V was no longer caught, because rst_n was still high when the supply was back. The reset after each deep dip lasted only 28 us to 201 us, because the delay node restarted from where the dip left it.
2. MDS, a PMOS from the delay node into trip with its gate on ib_por, carries part of MPD's backward current when the supply falls under the delay node and ib_por collapses. trip then rises, ok falls and MRD empties the delay node. An NMOS (MNP) from VDD to the delay node, with its gate on done, was added to bring the node near the supply at once when done rises. Every dip was caught, with rst_n falling at 0.90 V to 1.20 V on the way down. MNP closes a loop from done through the delay node and wait back to done, however, and in ``por_trip`` at tt rst_n was released 89 us into the power-up ramp, with the delay node at 0.7 mV, when the solver settled in the latched state. MNP was dropped. MDS on its own missed both dips to 0.5 V at ss, where the delay node held only 0.56 V when the dip began.
3. MDS with the raised threshold of the first attempt, MDON on the same node as MNC's source, and CD at 13 x 13 um. Once done is high, the delay node is at least 0.89 V to 1.01 V, which is enough for MDS when the supply falls. Every dip was caught. This is the design of commit 030814a.

Fix
---

MDS (W/L 1/20) copies ib_por from the delay node into trip. At rest it carries about 0.4 nA, which trip's pull-down takes. When VDD falls under the delay node, MPD and MDS conduct backwards together, and MDS lifts trip. MRD then empties the delay capacitor, so the delay runs in full after the return. MNS (W/L 0.42/1) sits under MNC and lifts the delay threshold to 0.93 V at tt, 1.01 V at ss and 0.89 V at ff, so the delay node is charged high enough for MDS as soon as por releases. MDON's source is on the same node, so the raised low level of wait turns it off. CD is 13 x 13 um (about 0.35 pF) to keep the release delay near its old value.

The figures below are from commit 030814a, ``por_trip`` and ``por_dip`` at each corner. The fall is the supply at which rst_n fell below half the supply, and the release is the time from the supply's return to the release of rst_n.

=========================  ==============  ==============  ==============
figure                     tt              ss              ff
=========================  ==============  ==============  ==============
trip_v (V)                 1.335           1.381           1.233
return_v (V)               1.503           1.619           1.350
hysteresis (mV)            168             238             117
release_us                 353             587             247
idle current (nA)          6.93            4.86            9.72
0.9 V, 20 us               1.05 V, 296 us  0.99 V, 552 us  0.90 V, 158 us
0.9 V, 200 us              1.05 V, 373 us  0.99 V, 747 us  0.90 V, 169 us
0.5 V, 20 us               0.95 V, 216 us  0.89 V, 550 us  0.67 V, 95 us
0.5 V, 200 us              0.95 V, 222 us  0.89 V, 555 us  0.67 V, 101 us
=========================  ==============  ==============  ==============

At commit b9c4d56 the same benches gave trip_v of 1.319, 1.366 and 1.216 V, hysteresis of 184, 254 and 133 mV and release_us of 336, 560 and 223 us. MDS raises trip_v by about 16 mV, and por's sleep current by 0.37 nA at tt and 0.53 nA at ff.

The whole circuit was then run through the case that had failed, the dip to 0.5 V for 200 us, in the way ``make dips`` runs it (``benches/dip.sp``, judged by ``scripts/dips.py``), at commit 030814a. At tt, with the dip at 690.2 us, rst_n fell at 0.91 V on the way down and was released 226 us after the supply returned. The power-up refresh followed, VREF was back within 1 % 0.30 ms after the return, and it was 0.07 mV low 2 ms after it, so the dip was met. At ff, with the dip at 566.3 us, rst_n fell at 0.61 V, before the supply reached 0.5 V, and the sequence check found no change of en outside a clk edge. VREF was back within 1 % after 0.16 ms and 0.03 mV high 2 ms after the return, so that dip was met as well. The other dips of ``make dips`` have not been run again with this por.

The block testbench now prints the number of the four dips that gave a reset, and the row por_dip_reset of ``signoff/giasr.toml`` requires all four at every corner. On por as it stood at commit b9c4d56 that row read 2 at tt.

``make dips`` at commit 68f456a ran every dip of ``doc/dips.rst`` with this por and met all 18. Each dip to 0.9 V and 0.5 V at tt, ss and ff gave a reset.
