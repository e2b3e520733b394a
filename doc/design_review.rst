Design review
=============

The plan was read by reviewers who had no part in it, before any design work, and each fault that they could show is kept here with its fix and the run that covers it. A second reading added the case R2-1, and the first cut of the core added P1. A run named as done is a row of ``signoff/giasr.toml`` in the runs that the README names. A run named as pending stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An input pair of 100 um2 gives about 0.9 mV offset sigma. With the offset gain of 12.2 the 3-sigma term alone is 31 to 35 mV, and the VREF budget sums to 4 to 4.7 %, over the 3.5 % of vref_untrimmed.
     - high
     - Large input and load devices in strong inversion, pnp_05v5_W3p40L3p40, resistor units 1 um wide.
     - amp_offset_sigma (30 samples at tt), done. vref_untrimmed on the schematic (270 runs), done. The same row on the extracted core, pending.
   * - DR2
     - The zero-TC output of the core is about 1.23 V, so mean plus 3 sigma passes 1.242 V. A tap inside the PTAT branch puts the hold load in the feedback path and costs 15 to 25 degrees of phase margin.
     - high
     - A separate divider of about 5 MOhm on the amplifier output, switched off by en and outside both branches, makes vbg 1.200 V.
     - loop bench with the divider and hold switch as built, done at every corner on the schematic. The extracted core, pending.
   * - DR3
     - en rose before ib_core existed, so a start-up acting on the rise of en was spent. The power-up sample then pulls vbg to about 0.1 V and the loop may not recover.
     - high
     - A level-sensitive start-up that injects while en is high and a copy of the branch current is low. During reset en and trg are low. The power-up trg lasts 8 awake ticks.
     - core_from_zero, core_late_bias and empty_hold_sample at tt, done. Their corner runs and two seeds of opposite offset sign, pending.
   * - DR4
     - At ff and 70 C the awake tick falls to 2.6 us once leakage adds to the charge current, and trg samples a core that is still settling.
     - high
     - While fast is high, the timing capacitor is charged by ib_fast alone. en to trg is at least 1.2 times the core_wake limit.
     - wake_before_sample (hold bench at ff), done. The oscillator run at ff with ileak forced to 90 nA, pending.
   * - DR5
     - A 3 ms startup run ended before the first ordinary refresh, so a poor first sample read as settled.
     - high
     - One sleep tick after the power-up refresh. The startup bench runs 4 ms and judges VREF after the first ordinary refresh.
     - startup bench at every corner, done. The planted logic fault that cuts the power-up trg, pending.
   * - DR6
     - The amplifier output and the top of both branches were one net, so no probe could break the loop of the extracted core.
     - high
     - Separate pins out and fb on bgr_core, joined at the top level and in every bench but loop.
     - loop bench, done on the schematic. LVS of the drawn core, pending.
   * - DR7
     - A supply dip to 0.9 V that por misses lets the hold switch conduct into the sleeping core, and the next refresh may be 10 ms away.
     - medium
     - por trips when VDD falls low, with hysteresis, and its reset forces the power-up refresh.
     - The whole-circuit dip runs at tt and ff, pending. The first-cut por trips at 1.17 V to 1.39 V rather than near 1.5 V, so its trip is pending as well.
   * - R2-1
     - A divider that limits the power-up current to what the output stage can source needs at least 0.6 MOhm above vbg. The hold node then settles too slowly in a 6 us trg and the droop builds up from one refresh to the next.
     - medium
     - The divider stays near 5 MOhm (about 120 kOhm above vbg). The output slews at power-up, and the core must recover and the hold node settle within the 8-tick power-up trg.
     - empty_hold_sample at tt, done. Its corner runs, pending.
   * - P1
     - A pfet_01v8 input pair needs 1.05 to 1.1 V of gate drive at 0.1 to 0.2 uA, which does not fit above a 0.72 V input at a 1.7 V supply. The plan's 300 um2 devices would also miss 0.5 mV, because the low-threshold device that fits has a mismatch coefficient of 10.89 mV um.
     - high
     - The pair uses pfet_01v8_lvt devices of 2000 um2 each.
     - amp_offset_sigma and the loop bench, done.
