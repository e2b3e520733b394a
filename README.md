# Giasr

Giasr is a sampled bandgap voltage reference for the always-on sleep domain of a SKY130 processor. It holds VREF at 1.2 V on a 2 pF gate load (the retention regulator and the brown-out comparator) and is meant to draw at most 200 nA on average from a 1.7 V to 1.9 V supply over 0 C to 70 C.

A continuous bandgap would burn microamps through the whole of sleep. Giasr wakes its core for about 60 us in each refresh period, samples the core's output onto a hold capacitor through a transmission gate, and sleeps again. The hold node leaks fastest when the die is hot, so the refresh timer runs on a PTAT floor current plus a scaled copy of the off-current of a replica hold switch. Refresh speeds up as the leakage rises and stays slow when the die is cold.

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
   |       refresh_seq-+
   |          |en  |trg
   | ib_core  v    |
   +------> bgr_core --vbg--> hold_switch ---> VREF (2 pF)
                   +---trg--------^
```

| block | contents | ports |
|---|---|---|
| giasr_top | the whole IP, hand-written SPICE | VDD VSS VREF |
| ptat_ref | weak-inversion beta multiplier with injection start-up, one mirror output for each consumer | VDD VSS ib_osc ib_fast ib_core ib_por |
| por | power-on reset, delay from ib_por and a supply trip with hysteresis (aimed at 1.5 V, 1.17 V to 1.39 V in the first cut) | VDD VSS ib_por rst_n |
| leak_replica | off replica of the hold switch, scaled in width and mirrored into ileak | VDD VSS ileak |
| relax_osc | current-starved relaxation oscillator with a Schmitt-trigger comparator | VDD VSS ib_osc ib_fast ileak fast clk |
| refresh_seq | refresh sequencer, SystemVerilog synthesised onto sky130_fd_sc_hd | VDD VSS clk rst_n en trg fast |
| bgr_core | op-amp-forced bandgap with a 1:8 pnp_05v5 pair, res_high_po and an en-switched output divider | VDD VSS en ib_core out fb vbg |
| hold_switch | transmission gate with half-size dummies and a cap_mim_m3_1 hold capacitor | VDD VSS trg vbg vref |

## Results

Every row of the locked limits in `signoff/giasr.limits.toml`, with the figure of the sign-off run named below the table. Figures come from schematics with junction areas and estimated wire loads, simulated in ngspice with the SKY130 models; nothing is extracted yet. A row written as pending stands in `signoff/pending`.

| row | limit | figure | from | corners |
|---|---|---|---|---|
| vref_untrimmed | 1.158 V to 1.242 V, mean ±3 sigma | 1.166 V to 1.234 V (worst group, ff 0 C) | schematic, 30 samples | tt, ss, ff at 0, 27, 70 C |
| average_current | at most 200 nA | 70.8 nA | schematic | tt |
| hold_error | at most 2 mV | 0.343 mV | schematic | ff |
| startup_time | at most 2 ms | 0.598, 0.878, 0.437 ms | schematic | tt, ss, ff |
| phase_margin | at least 55 deg | 59.8, 62.7, 56.9 deg | schematic | tt, ss, ff |
| line_shift | at most 5 mV | 0.30, 0.19, 0.73 mV | schematic | tt, ss, ff |
| model_agreement | at most 1 mV | pending, the model is not built | | |
| tempco (stretch) | at most 40 ppm/C | 15.2 ppm/C | schematic | tt |
| function_typical | 1.158 V to 1.242 V | 1.2010 V | schematic | tt |
| function_corners | 1.158 V to 1.242 V | 1.2010, 1.2012, 1.1992 V | schematic | tt, ss, ff |
| ptat_startup | at most 500 us | 246, 259, 238 us | schematic | tt, ss, ff |
| core_wake | at most 25 us | 18.5, 21.7, 16.3 us | schematic | tt, ss, ff |
| logic_bench | 0 failures | pending, not built | | |
| logic_reset | 0 unknown outputs | pending, not built | | |
| flow_violations | 0 | pending, not built | | |
| flow_setup_slack | at least 0 ns | pending, not built | | |
| flow_hold_slack | at least 0 ns | pending, not built | | |

The project's own rows from the design review:

| row | limit | figure | from | corners |
|---|---|---|---|---|
| amp_offset_sigma | at most 0.5 mV sigma | 0.475 mV over 30 samples | schematic | tt |
| core_from_zero | 1.158 V to 1.242 V | 1.2008 V | schematic | tt |
| core_late_bias | 1.158 V to 1.242 V | 1.2008 V | schematic | tt |
| empty_hold_sample | within ±2 mV | -0.014 mV | schematic | tt |
| wake_before_sample | at least 30 us | 39.5 us | schematic | ff |

The figures of vref_untrimmed come from `signoff run signoff/giasr.toml` at commit 6d280f6, whose core_dc runs completed before the run was stopped; the core, the hold switch and the bias reference netlist identically at dd53807. Every other figure comes from `signoff sim signoff/giasr.toml BENCH --corner C` (with `--samples 30` for amp_offset) at commit dd53807, which runs the same decks, models and corners as `signoff run`. The three startup corners ran at once through identical copies of the configuration. Where a row lists three figures they are for tt, ss and ff in that order.

At tt the core draws 5.4 uA while en is high and 0.04 nA while it is low, besides the 5.2 nA of ib_core (core_wake). The refresh period at tt is 9.45 ms and the run holds 3 refreshes (refresh_period). At ff and 70 C the leakage replica shortens the refresh period to 5.6 ms, and the hold error stays at 0.34 mV (hold).

## Running it

The tools are the ones of this machine: ngspice, xschem, Yosys and the SKY130 kit in `$PDK_ROOT`, and the project's sign-off command `signoff`, which Giasr needs and does not ship. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To build the netlists and the sequencer's gates, and run the whole circuit at typical through one refresh period, printing VREF, the refresh period and the average supply current:

```
make typical
```

To run the tests of the project's scripts:

```
make test
```

`signoff run signoff/giasr.toml` runs every bench at its corners and judges it against the limits. `signoff sim signoff/giasr.toml BENCH --corner tt` runs one bench while you work. `.ci/run` does what CI does: it installs what the scripts import, builds everything from source, runs the tests and signs off every configuration.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | one schematic for each leaf block. Most are typed out by the Python script of the same name through `sheet.py`. Edit the script, then run it. |
| `rtl/` | the refresh sequencer in SystemVerilog |
| `spice/giasr_top.spice` | the hand-written top level |
| `benches/` | ngspice decks, one for each row or design-review run |
| `scripts/` | synthesis, gate netlist to SPICE, and waveform measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and a short note on each design failure met |
