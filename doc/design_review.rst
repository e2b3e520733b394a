Design review
=============

The plan was broken by independent readings before any design work, and each fault they showed is kept here with its fix and the run that covers it. A second reading of the plan added the case R2-1. Runs named as done are rows of ``signoff/giasr.toml`` in the run that the README names, and runs named as pending stand in ``signoff/pending``.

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
     - Input devices of at least 300 um2, load devices of at least 200 um2 in strong inversion, pnp_05v5_W3p40L3p40, resistor units at least 1 um wide.
     - amp_offset_sigma (30 samples at tt), done. The 270-run vref_untrimmed row, pending on the extracted core.
   * - DR2
     - The zero-TC output of the core is about 1.23 V, so mean plus 3 sigma passes 1.242 V. A tap inside the PTAT branch puts the hold load in the feedback path and costs 15 to 25 degrees of phase margin.
     - high
     - A separate divider of about 5 MOhm on the amplifier output, switched off by en and outside both branches, makes vbg at 1.200 V.
     - loop bench with the divider and hold switch as built, done at every corner on the schematic.
   * - DR3
     - en rose before ib_core existed, so a start-up acting on the rise of en was spent. The power-up sample then pulls vbg to about 0.1 V and the loop may not recover.
     - high
     - A level-sensitive start-up that injects whenever en is high and a copy of the branch current is low. During reset en and trg are low. The power-up trg lasts 8 awake ticks.
     - core_from_zero, core_late_bias and empty_hold_sample at tt, done. Their corner runs and the two opposite-offset seeds, pending.
   * - DR4
     - At ff and 70 C the awake tick falls to 2.6 us once leakage adds to the charge current, and trg samples a core that is still settling.
     - high
     - While fast is high, the timing capacitor is charged by ib_fast alone. en to trg is at least 1.2 times the core_wake limit.
     - wake_before_sample (hold bench at ff), done. The forced-ileak oscillator run at ff, pending.
   * - DR5
     - A 3 ms startup run ended before the first ordinary refresh, so a poor first sample read as settled.
     - high
     - One sleep tick after the power-up refresh. The startup bench runs 4 ms and judges VREF after the first ordinary refresh.
     - startup bench at every corner, done. The planted logic fault that cuts the power-up trg, pending.
   * - DR6
     - The amplifier output and the top of both branches were one net, so no probe could break the loop of the extracted core.
     - high
     - Separate pins out and fb on bgr_core, joined at the top level and in every bench but loop.
     - loop bench, done on the schematic. LVS of the two-pin layout, pending.
   * - DR7
     - A supply dip to 0.9 V that por misses lets the hold switch conduct into the sleeping core, and the next refresh may be 10 ms away.
     - medium
     - por trips below about 1.5 V with hysteresis and forces the power-up refresh.
     - por bench with a dip, done at tt. The whole-circuit dip runs, pending.
   * - R2-1
     - A divider that limits the power-up current to what the output stage can source needs at least 0.6 MOhm above vbg, and the hold node then settles too slowly in a 6 us trg.
     - medium
     - The divider stays near 5 MOhm (about 120 kOhm at vbg). The output slews at power-up, and the core must recover and the hold node settle within the 8-tick power-up trg.
     - empty_hold_sample at tt, done. Its corner runs, pending.
