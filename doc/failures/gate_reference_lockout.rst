The supply gate latched on the power-up overshoot and locked out every later sample
==================================================================================

The row gate_power_up_refresh runs the power-up sample onto the empty hold node and an ordinary refresh 200 us later, with ptat_ref, por, the extracted core, supply_gate and hold_switch wired as in giasr_top and en and trg driven on the sequencer's timing. On the circuit of commit e78caaa, ``signoff sim signoff/giasr.toml gate_power_up`` at tt, ss and ff, at 0 C and 70 C and 1.7 V, with 10 mismatch samples each, failed in 4 of 60 runs. VREF after the ordinary refresh read 1.3308 V at tt and 0 C (sample 4), and 1.3248 V, 1.3206 V and 1.3047 V at ff and 0 C (samples 4, 5 and 10). In each of the four the gate let neither the power-up sample nor the ordinary one through to its end.

The gate compared 0.8 VDD with VREF, the node that the switch is charging. The power-up sample pulls vbg down, and in some mismatch samples the core recovers with an overshoot that VREF follows. In the four failing runs VREF peaked at 1.305 V to 1.331 V during the power-up sample, the comparator read that as a supply below its threshold, and the latch opened the switch with VREF held there. At the next refresh that held VREF read as a low supply as soon as the comparator woke, the latch set again when trg rose, and the repeat one sleep tick later met the same VREF. No sample could be taken while the supply stayed near 1.7 V.

First fix, vbg alone (commit 47a741a). The comparator's reference tracked vbg through a transmission gate while trg was low and was held on 1 pF of MIM from the rise of trg, so it carried the settled core output whatever the hold node or the sample did. With 0.2 pF the comparator's tail had pulled the held reference down by 9.6 mV through the input pair's gate capacitance during the slow supply fall of the supply_gate bench (tt, 70 C). gate_power_up_refresh then met in all 60 runs. A review of that gate found that vbg is no reference once a dip has pushed the core out of regulation. With the supply falling from 1.8 V to 1.44 V to 1.50 V before trg, at 0 C, the core relaxes with a period of about 20 us, vbg swings down to 0.5 V to 1.0 V, and the held reference followed it. The row gate_dip_sample, a dip before an ordinary refresh, ran on that gate at tt and 0 C (``signoff sim`` of a scratch configuration at the sources of commit 47a741a) and missed in 2 of 15 runs, with VREF moved by +82.6 mV (dip to 1.47 V, 30 us before trg) and -65.1 mV.

The same review found that supply_gate_threshold was judged with a stand-in bias. The bench fed ib_core into a diode of W/L 1, where the core's bias diode is a stack of four 1.5/1.5 units, so in the whole circuit the gate's copy MBC carried about four times the bench's current. Its comparator lost headroom, and the gate opened at 1.58 V to 1.63 V on the nominal circuit, not at the bench's 1.51 V to 1.56 V.

Fix: the gate compares the supply with both references. The comparison with vbg uses the reference held from the rise of trg. The comparison with VREF, the last sample, is frozen at the rise of trg, before the sample moves VREF, so the power-up overshoot can latch neither. A flag set by a block and cleared by the next sample that is let through drops the VREF comparison in the repeat of a blocked refresh, so a VREF held high costs one repeat and never keeps the samples out. The flag enters the frozen comparison before it is frozen, because the sample clears it and would otherwise unfreeze the VREF comparison in the same trg (gate_high_vref_repeat caught that in its first run). MBC is now 0.42/4, and the supply_gate bench biases the gate from a copy of the core's diode stack, drives vbg from 1.2 V through 130 kOhm (about the divider's output resistance) and holds VREF at 1.2 V on its hold capacitance. A held capacitor on vbg had drained through the tracking switch's PMOS junction while the bench's supply ramped up.

After the fix, at commit 3fa8963, ``signoff sim signoff/giasr.toml`` of supply_gate, gate_power_up, gate_dip and gate_high_vref at tt, ss and ff met every row. gate_power_up_refresh read 1.1885 V to 1.2205 V with both samples taken in all 60 runs, while the power-up peak of VREF reached 1.3677 V (ff, 0 C). gate_dip_sample kept every dipped sample out and moved VREF by -0.004 mV to +0.111 mV in 45 runs. gate_high_vref_repeat took the repeat in all 12 runs and read 1.1990 V to 1.2066 V. supply_gate_threshold read 1.5014 V to 1.5824 V over mean and 3 sigma of 30 samples (1.5125 V to 1.5688 V nominal). The whole circuit from its supply ramp, in a scratch configuration of ``signoff sim`` at commit a62decb, held 1.1977 V and 1.1949 V after its first ordinary refresh at ff, 0 C and 1.7 V in mismatch samples 4 and 5 (power-up peaks 1.3141 V and 1.3432 V), 1.1992 V at tt, 0 C and 1.7 V in sample 4, and 1.1998 V at sf, 0 C and 1.7 V, with no refresh blocked.
