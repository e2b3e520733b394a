No mismatch seed of negative offset among samples 1 to 10
==========================================================

The empty-hold test wants two fixed mismatch seeds whose amplifier offsets have opposite signs at each corner. amp_offset over samples 1 to 10 on the schematic at commit 36dc146 read a positive vos_mv in every sample at tt, ss and ff.

The figure is the voltage across the amplifier inputs in the closed core, so it holds a systematic part, the output level divided by the open-loop gain of the amplifier. That part is 1.13 mV at tt, 1.05 mV at ss and 1.48 mV at ff on the nominal circuit, while the mismatch sigma is about 0.33 mV, so a sample rarely reads negative.

The mismatch part (sample minus nominal) does change sign. It is negative in samples 3 and 9 and positive in the other eight at all three corners.

========  =====================  =====================  =====================
sample    tt (mV)                ss (mV)                ff (mV)
========  =====================  =====================  =====================
nominal   1.129                  1.055                  1.475
3         0.563                  0.481                  0.971
9         0.954                  0.857                  1.353
7         1.724                  1.638                  2.168
4         1.570                  1.516                  1.887
========  =====================  =====================  =====================

A negative total offset needs a mismatch part of about -3.4 sigma, so seeds of opposite total sign are rare at any count. A test that needs both signs should take the mismatch part against the nominal run. Within seeds 1 to 10, samples 3 and 7 lie at the two ends of the spread at every corner.

core_empty_hold over the same samples 1 to 10 recovered in every run at tt, ss and ff. The held value was within 0.09 mV of the settled core, and vbg fell no lower than 0.253 V during the sample.
