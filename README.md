# Giasr

Giasr is a sampled bandgap voltage reference for the always-on sleep domain of a SKY130 processor. It holds VREF at 1.2 V on a 2 pF gate load (the retention regulator and the brown-out comparator) and is meant to draw at most 200 nA on average from a 1.7 V to 1.9 V supply over 0 C to 70 C.

A continuous bandgap would burn microamps through the whole of sleep. Giasr wakes its core for about 60 us in each refresh period, samples the core's output onto a hold capacitor through a transmission gate, and sleeps again. The hold node leaks fastest when the die is hot, so the refresh timer runs on a PTAT floor current plus a scaled copy of the off-current of a replica hold switch. Refresh speeds up as the leakage rises and stays slow when the die is cold.

The datasheet, `doc/datasheet.md`, tells you how to connect and use Giasr and gives its characteristics over the corners.

## Block diagram

```
             VDD
              |
   +----------+-----------+
   |          |           |
 ptat_ref    por      leak_replica
   | ib_osc   | rst_n     | ileak
   | ib_fast  v           v
   +------> relax_osc <---+
   |          | clk    ^ fast
   |          v        |
   |       refresh_seq-+ <-----+
   |         en |   | trg      | latched
   | ib_core    v   v          |
   +------> bgr_core  supply_gate <-- VDD, vbg, VREF, en, ib_core
               | vbg     | trg_held
               v         v
             hold_switch ------> VREF (2 pF)
```

| block | contents | ports |
|---|---|---|
| giasr_top | the whole IP, hand-written SPICE | VDD VSS VREF trim0 trim1 trim2 trim3 trim4 trim5 |
| ptat_ref | weak-inversion beta multiplier with injection start-up, one mirror output for each consumer (ib_core 26 nA at tt) | VDD VSS ib_osc ib_fast ib_core ib_por |
| por | power-on reset, delay from ib_por and a supply trip with hysteresis (1.2 V to 1.4 V, below the core's minimum supply; the supply gate covers the gap), which also trips from its charged delay node when the supply collapses under its bias | VDD VSS ib_por rst_n |
| leak_replica | off replica of the hold switch, scaled in width and mirrored into ileak | VDD VSS ileak |
| relax_osc | current-starved relaxation oscillator with a Schmitt-trigger comparator and a regenerative last stage | VDD VSS ib_osc ib_fast ileak fast clk |
| refresh_seq | refresh sequencer, SystemVerilog synthesised onto sky130_fd_sc_hd, which repeats a refresh one sleep tick later when the supply gate latched during it | VDD VSS clk rst_n latched en trg fast |
| bgr_core | op-amp-forced bandgap with a 1:8 pnp_05v5 array, res_high_po arrays, a trim ladder of 63 graded segments between Rtop and Rptat with a 64-way tap mux at the input pair, and an en-switched output divider, drawn in Magic (`layout/bgr_core.tcl`) | VDD VSS en ib_core out fb vbg trim0 trim1 trim2 trim3 trim4 trim5 |
| supply_gate | two comparators of VDD, against vbg / 0.8 and against VREF / 0.8, that open the hold switch during trg while the supply is below about 1.51 V to 1.57 V, keep it open until en falls, and report that latch to the sequencer on latched. The vbg reference is held on 1 pF and the VREF comparison is frozen at the rise of trg, so the sample's own disturbance cannot latch the gate. The repeat of a blocked refresh ignores VREF, so a VREF held high costs one repeat | VDD VSS ib_core en trg vbg vref trg_held latched |
| hold_switch | transmission gate with half-size dummies and a cap_mim_m3_1 hold capacitor | VDD VSS trg vbg vref |

## Results

### The supply gate's references

supply_gate compares the supply with two references. One is vbg, the core's output, held on 1 pF from the rise of trg. The other is VREF, whose comparison is frozen at the rise of trg, before the sample moves it. The sample's own disturbance of the core (the power-up sample pulls vbg down, and in some mismatch samples the core overshoots by over 100 mV as it recovers) therefore cannot latch the gate, and a dip that pushes the core out of regulation before trg is still caught by the comparison with VREF. The repeat of a blocked refresh compares with vbg alone, so a VREF held high costs one repeat. The earlier gate compared with VREF alone, while the sample was charging it, and latched on the power-up overshoot with VREF held near 1.33 V at 1.7 V, which then kept every later sample out (failure note on the supply gate's lockout).

`signoff sim` of the gate's benches at tt, ss and ff, at commit 3fa8963, with the extracted core and the other blocks as schematics, met every row:

| row | limit | figure | runs |
|---|---|---|---|
| gate_power_up_refresh | 1.158 V to 1.242 V | 1.1885 V to 1.2205 V, both samples taken in every run, power-up peaks of VREF up to 1.3677 V | 10 mismatch samples at 0 C and 70 C, 1.7 V, at each corner |
| gate_dip_sample | within ±2 mV | -0.004 mV to +0.111 mV, every dipped sample kept out | dips to 1.44, 1.47 and 1.50 V from 5 to 50 us before trg, 0 C, at each corner |
| gate_high_vref_repeat | 1.158 V to 1.242 V | 1.1990 V to 1.2066 V, the repeat taken in every run | VREF held at 1.33 V and 1.5 V, 0 C and 70 C, 1.7 V, at each corner |
| supply_gate_threshold | 1.45 V to 1.7 V, mean ± 3 sigma | 1.5014 V to 1.5824 V (1.5125 V to 1.5688 V nominal) | 30 samples at 0 C and 70 C, at each corner |
| supply_gate_open, supply_gate_latched | 1 | 1 in every run | 0 C and 70 C, at each corner |

The model bench at commit a62decb met its rows at tt, ss and ff: model_agreement 0.0153, 0.0105 and 0.0719 mV, model_average_current 82.19, 67.34 and 122.63 nA, model_hold_error 0.105, 0.048 and 0.277 mV, and model_agreement_trim_ends 0.042, 0.034 and 0.115 mV.

The whole circuit from a 100 us supply ramp (the startup bench, in a scratch configuration of `signoff sim` at commit a62decb) held VREF at 1.1977 V and 1.1949 V after its first ordinary refresh at ff, 0 C and 1.7 V in mismatch samples 4 and 5, where VREF peaked at 1.3141 V and 1.3432 V during the power-up sample, 1.1992 V at tt, 0 C and 1.7 V in sample 4 (peak 1.2615 V), 1.1998 V at sf, 0 C and 1.7 V (nominal, peak 1.2820 V), and 1.2028 V at ff, 70 C and 1.7 V (nominal). Each run's refresh sequence was checked, with no refresh blocked.

### This release so far

`.ci/run` on a clean clone of commit 483878d, beside `../shared`, with an empty HOME and Debian's own python3 first on PATH and nothing else running, took 5300 s. It passed the 165 tests of `make test`. Both configurations ended in `SIGNOFF PASS`. `signoff/bgr_core.toml` passed 7 checks, with DRC clean, LVS matched and an area of 84,076 um2. `signoff/giasr.toml` passed all 49 rows, the lock compared with `../shared/lock`, and the four planted faults were caught (en_falls_with_trg 11 failures in logic_bench, miller_cap_small -39.7 deg at ss, mux_bits_swapped 3.25 mV at ss, replica_mirror_wide 308.4 nA at ff). The worst figure of each row in that run, from the bandgap core's extracted layout (capacitance only) with the other blocks as schematics, transistors in every whole-circuit row and the behavioural model in the model's rows:

- vref_untrimmed 1.2168 V (mean ± 3 sigma);
- average_current 81.52 nA;
- hold_error 0.174 mV;
- startup_time 0.696 ms (ss);
- phase_margin 61.4 deg;
- line_shift 0.253 mV;
- model_agreement 0.072 mV;
- tempco 25.6 ppm/C;
- function_typical 1.2044 V;
- function_corners 1.2031 V to 1.2043 V;
- droop_typical -0.006 mV;
- function_trim_ends -0.029 mV;
- trim_change_in_sleep -0.0019 %;
- function_fast_low_supply 1.2028 V;
- supply_gate_threshold 1.5014 V to 1.5824 V;
- gate_power_up_refresh 1.1885 V to 1.2205 V;
- gate_dip_sample +0.111 mV;
- gate_high_vref_repeat 1.1990 V to 1.2066 V;
- amp_offset_sigma 0.322 mV;
- loop_mismatch 57.8 deg;
- loop_trim_ends 59.2 deg;
- core_wake 21.0 us;
- core_wake_mismatch 22.6 us;
- core_awake_current 3.53 uA;
- empty_hold_sample -0.061 mV;
- empty_hold_mismatch -0.068 mV;
- wake_before_sample 38.0 us;
- trim_step 1.639 mV;
- trim_monotonic 1.564 mV;
- trim_range_low -4.26 %;
- trim_range_high +4.09 %;
- trim_accuracy 3.33 mV;
- trim_code_inside -9;
- model_average_current 122.6 nA;
- model_hold_error 0.277 mV;
- model_agreement_trim_ends 0.115 mV;
- flow setup slack 1.80 ns and hold slack 0.086 ns.

The stretch row trim_accuracy_tight missed its 3 mV at 3.33 mV, in 3 of 90 samples. The run's 88 minutes are far from the 25 minutes that CI is aimed at, and ci_wall_time stays in `signoff/pending`.

The clean-clone CI run at commit 7e52acb, before the supply gate took its two references, took 4502 s and also ended in `SIGNOFF PASS` for both configurations, with 46 rows.

Before it, the CI of commit edf3e16, the first with the raised time-outs, did not end within the two hours that CI is given. Commit a7db2c6 removes the cause that stood out: the whole-circuit trim runs drove their pins from sources that sensed a node driven by a zero-volt source alone, which nearly doubled their Newton iterations (failure note on the trim pins' zero-volt source). Its runs from power-up also start first, and the model bench runs its decks side by side (failure note on whole-circuit benches past their time-outs). `signoff sim` on the sources of a7db2c6, five to eight runs at once on the eight cores, gave these figures, all met; "extracted core" means the bandgap core's extracted layout with the other blocks as schematics:

| row | limit | figure | from | corners |
|---|---|---|---|---|
| function_trim_ends | within ±2 mV | -0.029 mV at code -32 (VREF 1.1530 V), -0.010 mV at code +31 (VREF 1.2536 V), sequence checked; 28.5 minutes of run time | extracted core | tt |
| trim_change_in_sleep | within ±1 % | -0.0012 % (VREF 1.2540 V after the code went from 0 to +31 at 560.4 us, a change of +4.13 %), 2 refreshes and 72 clk edges checked; 32 minutes of run time | extracted core | tt |
| startup_time, function_corners | at most 2 ms; 1.158 V to 1.242 V | 0.696 ms, VREF 1.2038 V, 2 refreshes and 92 clk edges checked; 35 minutes of run time (the measurement of the post was run on the waveform outside signoff sim, with the corner's supply and temperature in its environment, because signoff sim was stopped before its second, identical condition had ended) | extracted core | ss |
| vref_untrimmed | 1.158 V to 1.242 V, mean ± 3 sigma | 1.1881 V to 1.2168 V over the 18 points of corner, supply and temperature | extracted core, 30 samples | tt, ss, ff |
| amp_offset_sigma | at most 0.5 mV | 0.322 mV | extracted core, 30 samples | tt |
| supply_gate_threshold | 1.45 V to 1.7 V, mean ± 3 sigma | 1.5009 V to 1.5811 V over 12 points | schematic, 30 samples | tt, ss, ff at 0 and 70 C |
| supply_gate_open, supply_gate_latched | 1 | 1 in all 6 runs each | schematic | tt, ss, ff at 0 and 70 C |
| trim_step, trim_monotonic, trim_range_low, trim_range_high | as below | 1.633 mV, 1.564 mV, -4.26 %, +4.09 %, as before | extracted core | tt at 27 C, 1.8 V |
| phase_margin, loop_trim_ends | at least 55 deg | 64.3 deg; 60.5 to 66.8 deg at the end codes | extracted core | tt |
| model_agreement, model_agreement_trim_ends, model_average_current, model_hold_error | as below | 0.015 mV, 0.053 mV, 83.5 nA, 0.062 mV, as before, in 3.5 minutes | model and extracted core | tt |

`signoff run signoff/giasr.toml --only faults` on the same sources caught all four planted faults: en_falls_with_trg gave 11 failures in logic_bench, miller_cap_small drove phase_margin to -39.7 deg at ss, mux_bits_swapped drove trim_step to 3.25 mV at ss (3.24 mV to 3.25 mV at the three corners), and replica_mirror_wide drove model_average_current to 318.9 nA at ff. That run then began the whole specification again on the unpatched copy, which a whole sign-off does once, and it was stopped there.

The paragraphs and tables that follow were written before commit a7db2c6. This release adds the one-point trim and mends the review of the first release (design review R4-1 to R4-10). `.ci/run` on a clean clone of commit 600391d, with an empty HOME and Debian's own python3 (3.13, externally managed) first on PATH, built everything from source, passed the 165 tests of `make test`, and signed off `signoff/bgr_core.toml` with `SIGNOFF PASS`: DRC found no violation, LVS matched 791 devices and 13 ports, the extraction gave 3512 fF of wiring, the area was 84,076 um2 (285 um by 295 um, within the goal of 90,000 um2), core_vbg read 1.2029 V to 1.2042 V over tt, ss and ff, and the planted fault rptat_escape_layer failed LVS as it should. In `signoff/giasr.toml` the model, startup and hold benches ran out of their time-outs while `make dips` shared the cores, and the run was stopped after 96 minutes without a verdict (failure note on whole-circuit benches past their time-outs, `signoff/pending` ci_wall_time). The table gives what the benches that did finish in that run printed, read from their logs. No complete sign-off has judged these figures, and rows that need the sign-off's statistics over samples (vref_untrimmed, amp_offset_sigma, supply_gate_threshold) are left out. The planted faults of `signoff/giasr.toml` were not reached. After that run, eight more decks (core_empty_hold, core_late_bias, core_wake, line, osc_awake, por_dip, por_trip and ptat_start) set gmin to 1e-15; `signoff sim` of each at tt at the commit that changed them read empty_hold_sample -0.015 mV, core_late_bias 1.2044 V to 1.2045 V, core_wake 17.6 us, core_awake_current 3.53 uA (the core's sleep current fell from 0.48 nA to 0.022 nA), line_shift 0.0036 mV, awake_tick 9.32 us, por_dip_reset 4, ptat_startup 300 us and a por release at 396 us, all met. supply_gate set it afterwards as well, and at tt gave supply_gate_open and supply_gate_latched 1 at 0 C and 70 C. The table's figures at ss and ff for those rows, and supply_gate's at ss and ff, are from the decks before the change. Where a row lists three figures they are for tt, ss and ff in that order, and "extracted core" and "schematic" mean what the first release's section below says.

The whole-circuit benches and the model, which the stopped run did not finish, were run again with `signoff sim` at commit 68a0007 (the same circuits and benches as 600391d) in a scratch configuration with four times the patience, seven or eight runs at once on the eight cores. Their rows, as `signoff sim` judged each of them, follow the first table. startup ran at tt and ff only (ss was not run for lack of time). function_trim_ends and trim_change_in_sleep had not ended when this was written, and they have no figure here.

| row | limit | figure | from | corners |
|---|---|---|---|---|
| trim_step | largest step at most 1.8 mV | 1.633, 1.639, 1.630 mV | extracted core | tt, ss, ff at 27 C, 1.8 V |
| trim_monotonic | smallest step above 0 | 1.564, 1.570, 1.565 mV | extracted core | tt, ss, ff at 27 C, 1.8 V |
| trim_range_low | -3.75 % or lower at code -32 | -4.26, -4.27, -4.26 % | extracted core | tt, ss, ff at 27 C, 1.8 V |
| trim_range_high | +3.75 % or higher at code +31 | +4.09, +4.11, +4.10 % | extracted core | tt, ss, ff at 27 C, 1.8 V |
| trim_accuracy | within ±6 mV in every sample | 3.33, 3.09, 3.20 mV worst, over 0 C to 70 C and 1.7 V to 1.9 V | extracted core, 30 samples | tt, ss, ff |
| trim_accuracy_tight (stretch) | within ±3 mV in every sample | missed: 3.33, 3.09, 3.20 mV | extracted core, 30 samples | tt, ss, ff |
| trim_code_inside | -31 to +30 | -8 to +4, -9 to +3, -7 to +4 | extracted core, 30 samples | tt, ss, ff |
| loop_trim_ends | at least 55 deg | 59.2 deg worst (ff, 70 C, code -32); 59.2 to 66.8 deg over 12 runs | extracted core | tt, ss, ff at 0 and 70 C, codes -32 and +31 |
| phase_margin | at least 55 deg | 64.3, 63.9, 61.4 deg | extracted core | tt, ss, ff |
| loop_mismatch | at least 55 deg in every sample | 57.8 deg worst (ff, 70 C); 57.8 to 69.0 deg over 180 runs | extracted core, 30 samples | tt, ss, ff at 0 and 70 C |
| line_shift | at most 5 mV | 0.050, 0.074, 0.211 mV | extracted core | tt, ss, ff |
| tempco (stretch) | at most 40 ppm/C | 25.6 ppm/C (peak near 52 C) | extracted core | tt |
| core_wake | at most 25 us | 17.1, 19.9, 14.6 us (nominal circuit) | extracted core | tt, ss, ff |
| core_wake_mismatch | at most 25 us in every sample | 21.8 us worst (ss); 13.5 to 21.8 us over 90 runs | extracted core, 30 samples | tt, ss, ff |
| core_awake_current | at most 4 uA | 3.53 uA | extracted core | tt |
| core_from_zero | 1.158 V to 1.242 V | 1.2042, 1.2037, 1.2029 V | extracted core | tt, ss, ff |
| core_late_bias | 1.158 V to 1.242 V | 1.2048, 1.2039, 1.2033 V | extracted core | tt, ss, ff |
| empty_hold_sample | within ±2 mV | -0.021, -0.008, -0.065 mV | extracted core | tt, ss, ff |
| empty_hold_mismatch | within ±2 mV | -0.072 mV worst over 30 runs | extracted core, samples 1 to 10 | tt, ss, ff |
| supply_gate_open | 1 | 1 in all 6 runs | schematic | tt, ss, ff at 0 and 70 C |
| supply_gate_latched | 1 | 1 in all 6 runs | schematic | tt, ss, ff at 0 and 70 C |
| ptat_startup | at most 500 us | 299, 415, 247 us | schematic | tt, ss, ff |
| clk_edge | at most 1.5 ns | 0.332, 0.403, 0.286 ns | schematic | tt, ss, ff |
| osc_floor_ptat | at least 1 | 1.296, 1.294, 1.300 | schematic | tt, ss, ff |
| awake_tick | at least 6 us | 9.31, 10.70, 7.91 us | schematic | tt, ss, ff |
| por_dip_reset | 4 dips reset | 4, 4, 4 | schematic | tt, ss, ff |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL, model and gates | no corner |
| flow_violations | 0 | 0 | stock OpenROAD flow, sky130hd | slow and fast |
| flow_setup_slack, flow_hold_slack | at least 0 ns | setup 1.803 ns (slow), 1.907 ns (fast); hold 0.113 ns (slow), 0.086 ns (fast) | stock OpenROAD flow | slow and fast |

| row | limit | figure | from | corners |
|---|---|---|---|---|
| hold_error | at most 2 mV | 0.174 mV, refresh period 5.64 ms (71 minutes of run time) | extracted core | ff |
| wake_before_sample | at least 30 us | 38.0 us | extracted core | ff |
| model_average_current | at most 200 nA | 83.5, 68.3, 125.2 nA (period 9.87, 12.02, 5.62 ms) | model | tt, ss, ff |
| model_hold_error | at most 2 mV | 0.062, 0.108, 0.251 mV, worst over 0 C to 70 C, each at 70 C | model | tt, ss, ff |
| model_agreement | at most 1 mV | 0.015, 0.009, 0.072 mV | model and extracted core | tt, ss, ff |
| model_agreement_trim_ends | at most 1 mV | 0.053, 0.036, 0.125 mV (worse of codes -32 and +31) | model and extracted core | tt, ss, ff |
| average_current | at most 200 nA | 82.8 nA, refresh period 10.19 ms, 3 refreshes checked (80 minutes of run time) | extracted core | tt |
| function_typical | 1.158 V to 1.242 V | 1.2044 V | extracted core | tt |
| droop_typical | within ±0.3 mV | -0.006 mV, from 0.2 ms after en fell to the next en rise | extracted core | tt |
| startup_time | at most 2 ms | 0.480 ms (tt), 0.390 ms (ff); 36 and 32 minutes of run time | extracted core | tt, ff |
| function_corners | 1.158 V to 1.242 V | 1.2043 V (tt), 1.2031 V (ff) | extracted core | tt, ff |
| function_fast_low_supply | 1.158 V to 1.242 V | 1.2028 V (also 1.2046 V in the same run at tt, 1.7 V and 70 C) | extracted core | ff at 1.7 V and 70 C |

### The first release

The tables below are the first release's, before the trim, and they no longer describe the circuit at the head of the repository.

Every figure below comes from one run: `.ci/run` on a clean clone of commit 27d109c, with an empty HOME, which built everything from source, ran `make test`, and signed off both configurations in 1841 s, with nothing else running on the machine. The same run on a clean clone of commit 0b30717, after changes to documents and the plot script only, gave every figure unchanged in 1627 s. Both `signoff/bgr_core.toml` and `signoff/giasr.toml` ended in `SIGNOFF PASS`. The items that stay open are the project's own, in `signoff/pending`. Where a row lists three figures they are for tt, ss and ff in that order (tt: 1.8 V, 27 C; ss: 1.7 V, 0 C, high resistance and capacitance; ff: 1.9 V, 70 C, low resistance and capacitance).

"Extracted core" means that bgr_core in that bench is the netlist extracted from its layout with wiring capacitance (`parasitics = "c"`, 2535 fF of wiring), and every other block is its schematic; "schematic" means that the bench has no bgr_core. The sign-off's reports label every row of `signoff/giasr.toml` "on the schematic", a configuration of kind models; the netlists of those runs (`cells.spice` of the loop run, read for this table) hold the extracted core.

#### Locked limits

| row | limit | figure | from | corners |
|---|---|---|---|---|
| vref_untrimmed | 1.158 V to 1.242 V, mean ±3 sigma | 1.1786 V to 1.2130 V in the worst group (ff, 70 C); 1.1786 V to 1.2173 V over all 9 groups | extracted core, 30 samples | tt, ss, ff at 0, 27, 70 C |
| average_current | at most 200 nA | 85.0 nA, refresh period 9.83 ms, 3 refreshes checked | extracted core | tt |
| hold_error | at most 2 mV | 0.177 mV, refresh period 5.64 ms | extracted core | ff |
| startup_time | at most 2 ms | 0.480, 0.698, 0.390 ms | extracted core | tt, ss, ff |
| phase_margin | at least 55 deg | 65.4, 68.0, 62.3 deg | extracted core | tt, ss, ff |
| line_shift | at most 5 mV | 0.066, 0.126, 1.132 mV | extracted core | tt, ss, ff |
| model_agreement | at most 1 mV | 0.020, 0.014, 0.078 mV (held VREF 1 ms after the sample, model against its own transistor run) | model and extracted core | tt, ss, ff |
| tempco (stretch) | at most 40 ppm/C | 32.5 ppm/C | extracted core | tt |
| function_typical | 1.158 V to 1.242 V | 1.2011 V | extracted core | tt |
| function_corners | 1.158 V to 1.242 V | 1.2010, 1.2016, 1.1958 V | extracted core | tt, ss, ff |
| ptat_startup | at most 500 us | 299, 415, 247 us | schematic | tt, ss, ff |
| core_wake | at most 25 us | 13.4, 13.1, 15.5 us (nominal circuit) | extracted core | tt, ss, ff |
| logic_bench | 0 failures | 0 failures (Icarus bench around the model, with a forced skipped count and three supply dips) | RTL and model | no corner |
| logic_reset | 0 unknown outputs | 0 on the RTL and on the gate netlist | RTL and gates | no corner |
| flow_violations | 0 | 0 (routing DRC, antenna, slew, cap, fanout, KLayout DRC) | stock OpenROAD flow, sky130hd | slow and fast |
| flow_setup_slack | at least 0 ns | 1.802 ns (slow), 1.907 ns (fast), clk at 5 us, 5 % derate | stock OpenROAD flow | slow and fast |
| flow_hold_slack | at least 0 ns | 0.364 ns (slow), 0.114 ns (fast), 5 % derate | stock OpenROAD flow | slow and fast |

#### The project's own rows

| row | limit | figure | from | corners |
|---|---|---|---|---|
| supply_gate_threshold | 1.45 V to 1.7 V, mean ±3 sigma | 1.5009 V to 1.5812 V over 6 groups | schematic, 30 samples | tt, ss, ff at 0 and 70 C |
| supply_gate_open | 1 | 1 in all 6 runs | schematic | tt, ss, ff at 0 and 70 C |
| supply_gate_latched | 1 | 1 in all 6 runs | schematic | tt, ss, ff at 0 and 70 C |
| function_fast_low_supply | 1.158 V to 1.242 V | 1.1946 V | extracted core | ff at 1.7 V and 70 C |
| amp_offset_sigma | at most 0.5 mV | 0.374 mV over 30 samples | extracted core | tt |
| loop_mismatch | at least 55 deg in every sample | 60.1 deg worst (ff, 70 C, sample 16); 60.1 to 71.0 deg over 180 runs | extracted core, 30 samples | tt, ss, ff at 0 and 70 C |
| core_awake_current | at most 4 uA | 3.64 uA | extracted core | tt |
| core_wake_mismatch | at most 25 us in every sample | 24.46 us worst (ss, sample 24); 10.85 to 24.46 us over 90 runs | extracted core, 30 samples | tt, ss, ff |
| core_from_zero | 1.158 V to 1.242 V | 1.2010, 1.2016, 1.1958 V | extracted core | tt, ss, ff |
| core_late_bias | 1.158 V to 1.242 V | 1.2012, 1.2018, 1.1957 V | extracted core | tt, ss, ff |
| empty_hold_sample | within ±2 mV | -0.069 mV worst (ff) | extracted core | tt, ss, ff |
| empty_hold_mismatch | within ±2 mV | -0.074 mV worst (ff, sample 2) over 30 runs | extracted core, samples 1 to 10 | tt, ss, ff |
| wake_before_sample | at least 30 us | 38.0 us | extracted core | ff |
| clk_edge | at most 1.5 ns | 0.332, 0.402, 0.287 ns | schematic | tt, ss, ff |
| osc_floor_ptat | at least 1 | 1.295, 1.295, 1.300 | schematic | tt, ss, ff |
| awake_tick | at least 6 us | 9.31, 10.70, 7.91 us | schematic | tt, ss, ff |
| por_dip_reset | 4 dips reset | 4, 4, 4 | schematic | tt, ss, ff |
| model_average_current | at most 200 nA | 86.5, 70.9, 128.6 nA over 100 refresh periods (period 9.38, 11.35, 5.46 ms) | model | tt, ss, ff |
| model_hold_error | at most 2 mV | 0.065, 0.101, 0.250 mV, worst over 0 C to 70 C, each at 70 C | model | tt, ss, ff |

#### The drawn core

`layout/bgr_core.tcl` draws bgr_core in 554 um by 263 um (145,880 um2 in the sign-off's figure): the 1:8 pnp array as a 3 x 3 common centroid in a ring of 16 dummies with a substrate guard ring, both Rtop branches and Rptat interleaved in one resistor array with end dummies, the output divider in its own array, the input pair and mirror load as common-centroid rows with dummies, and the Miller capacitor as cap_mim_m3_1. In the same run DRC found no violation, LVS matched 437 devices and 7 ports, the extraction gave 2535 fF of wiring, and core_vbg, the extracted core alone on an ideal 26 nA sink, read 1.1968 V to 1.2014 V over tt, ss and ff.

![bgr_core as drawn](doc/plots/bgr_core_layout.png)

#### Planted faults

All four were caught in the same run. miller_cap_small (`tests/faults/miller_cap_small.patch`, the Miller capacitor drawn 2 um by 2 um in the schematic and the layout) drove phase_margin to -12.6 deg at ff. rptat_escape_layer (`tests/faults/rptat_escape_layer.patch`, the first Rptat unit's head left on metal2 under the Rtop strap, which shorts vb to a junction inside Rtop) failed LVS of the drawn core. replica_mirror_wide (`tests/faults/replica_mirror_wide.patch`, the leakage replica's output mirror drawn W=200 where 20 is meant, so ileak is ten times too large) drove model_average_current to 339 nA at ff. en_falls_with_trg (`tests/faults/en_falls_with_trg.patch`, the sequencer dropping en on the edge that ends trg) gave 8 failures in logic_bench. The hold switch's NMOS at minimum length was tried first as the model's fault and is not caught: in a run of the model bench at ff on a patched scratch copy of the model's sources, made before commit 9952345, the model's hold error grew from 0.250 mV to 1.255 mV, still under 2 mV.

That run's droop of 1.41 mV over a refresh period at tt came from ngspice's default gmin of 1e-12 S across the hold node's junctions, not from the circuit (design review R4-1); every bench that holds a node now sets gmin to 1e-15.

#### Outside CI

`make crossings` at commit f3e8d9b (`doc/crossings.rst`) met every row at the four crossing corners and in the whole circuit at ff, 70 C and 1.7 V (VREF 1.1946 V), except the awake current of the core, 4.37 uA and 4.02 uA at the two fast crossings, over the 4 uA budget that the specification states at typical. On the circuit of commit c9a4eb9 that whole-circuit run had held a high power-up sample, 1.277 V, through the supply gate; the gate's divider was changed for it, and the case is now the row function_fast_low_supply. `make dips` at commit f3e8d9b (`doc/dips.rst`) met all 18 dips. Every dip to 0.9 V and 0.5 V, for 20 us and 200 us at tt, ss and ff, gave a reset from por and a new power-up refresh, and VREF was back within 1 % of its value before the dip at most 1.0 ms after the supply returned. The dips to 50 mV above the por trip and to 1.45 V across trg, where the supply gate keeps the hold switch open, left VREF within 0.90 mV, except the dip to 1.45 V at ff, which left it 9.26 mV high until the next refresh (design review C3). The fast crossings' awake current stands in `signoff/pending` with three recorded attempts and its best figure.

`make dips` has not been run again on this release, which repeats a refresh after the supply gate latched (design review R4-2). Its run at commit 600391d was stopped when its locating startup runs ran out of their 45 minutes beside CI, and its run at commit 68a0007, with more patience, was stopped to free the cores for the whole-circuit benches; it stands in `signoff/pending` as dips_after_latch.

## Running it

The tools are the ones of this machine: ngspice, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its stock flow scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`, and the project's sign-off command `signoff`, which Giasr needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make all` | netlists of the schematics, the sequencer's gates and the drawn core (`build/layout/bgr_core.gds`) |
| `make typical` | the whole circuit at typical through one refresh period, printing VREF, the refresh period and the average supply current |
| `make test` | pytest of the project's scripts and the Icarus test of the sequencer |
| `make layout` | runs `layout/bgr_core.tcl` in Magic |
| `make layout-plot` | draws `doc/plots/bgr_core_layout.png` from the built GDS with the klayout module of `$PYTHON_EXE` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, and the whole circuit at ff, 70 C and 1.7 V, written to `doc/crossings.rst` |
| `make logic` | the sequencer's self-checking bench around the behavioural model and the reset test, in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd at the slow and fast corners, in `build/flow` (about 1.5 minutes) |
| `python3 scripts/plot_datasheet.py SPEC RUN` | the datasheet's curves in `doc/plots/` from the folder `build/signoff/giasr/spec` of a sign-off run, the model's by running its long record again at each temperature (it imports matplotlib, which CI does not install) |
| `make dips` | the whole circuit with supply dips at tt, ss and ff, written to `doc/dips.rst` (about 70 minutes on 8 cores at commit f3e8d9b; its runs take far longer on this release, see the failure note on whole-circuit benches past their time-outs) |

`signoff run signoff/giasr.toml` runs every bench at its corners and judges it against the limits; `signoff run signoff/bgr_core.toml` checks the drawn core (DRC, LVS, extraction and its own row). `signoff sim signoff/giasr.toml BENCH --corner tt` runs one bench while you work. `.ci/run` does what CI does: it checks the tools, builds everything from source, runs `make test` and signs off both configurations at once. The scripts need only the Python standard library. pytest goes into a virtual environment, `build/venv`, made by the first `python3` on your PATH (python3-venv is installed through apt where it is missing), so Debian's own externally managed python3 serves as well as any other.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | one schematic for each leaf block. Most are typed out by the Python script of the same name through `sheet.py`. Edit the script, then run it. |
| `rtl/` | the refresh sequencer in SystemVerilog |
| `spice/giasr_top.spice` | the hand-written top level |
| `layout/bgr_core.tcl` | the Magic script that draws bgr_core |
| `benches/` | ngspice decks, one for each row or design-review run, and `core_state.py`, which writes the powered-up state that the operating-point decks start from |
| `scripts/` | synthesis, gate netlist to SPICE, waveform measurements, the crossing and dip runs and the layout picture |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `model/` | the behavioural model (`giasr.sv`) and its long records, described in `doc/model.rst` |
| `flow/` | the design config, constraints and timing script of the sequencer's OpenROAD flow |
| `tests/` | pytest cases, the Icarus test of the sequencer and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the model's description, the design review table, the crossing and dip runs, the layout picture and a short note on each design failure met (`doc/failures/`) |
