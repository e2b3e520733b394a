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
   |         en |   | trg
   | ib_core    v   v
   +------> bgr_core  supply_gate <-- VDD, VREF, en, ib_core
               | vbg     | trg_held
               v         v
             hold_switch ------> VREF (2 pF)
```

| block | contents | ports |
|---|---|---|
| giasr_top | the whole IP, hand-written SPICE | VDD VSS VREF |
| ptat_ref | weak-inversion beta multiplier with injection start-up, one mirror output for each consumer (ib_core 26 nA at tt) | VDD VSS ib_osc ib_fast ib_core ib_por |
| por | power-on reset, delay from ib_por and a supply trip with hysteresis (1.2 V to 1.4 V, below the core's minimum supply; the supply gate covers the gap) | VDD VSS ib_por rst_n |
| leak_replica | off replica of the hold switch, scaled in width and mirrored into ileak | VDD VSS ileak |
| relax_osc | current-starved relaxation oscillator with a Schmitt-trigger comparator and a regenerative last stage | VDD VSS ib_osc ib_fast ileak fast clk |
| refresh_seq | refresh sequencer, SystemVerilog synthesised onto sky130_fd_sc_hd | VDD VSS clk rst_n en trg fast |
| bgr_core | op-amp-forced bandgap with a 1:8 pnp_05v5 array, res_high_po arrays and an en-switched output divider, drawn in Magic (`layout/bgr_core.tcl`) | VDD VSS en ib_core out fb vbg |
| supply_gate | comparator of VDD against VREF / 0.75 that opens the hold switch during trg while the supply is below about 1.6 V, and keeps it open until en falls | VDD VSS ib_core en trg vref trg_held |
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

The tools are the ones of this machine: ngspice, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 kit in `$PDK_ROOT`, and the project's sign-off command `signoff`, which Giasr needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make all` | netlists of the schematics, the sequencer's gates and the drawn core (`build/layout/bgr_core.gds`) |
| `make typical` | the whole circuit at typical through one refresh period, printing VREF, the refresh period and the average supply current |
| `make test` | pytest of the project's scripts and the Icarus test of the sequencer |
| `make layout` | runs `layout/bgr_core.tcl` in Magic |
| `make layout-plot` | draws `doc/plots/bgr_core_layout.png` from the built GDS with the klayout module of `$PYTHON_EXE` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, and the whole circuit at ff, 70 C and 1.7 V, written to `doc/crossings.rst` |
| `make dips` | the whole circuit with supply dips at tt, ss and ff, to be written to `doc/dips.rst` (about 50 minutes of ngspice for each of its 18 dips) |

`signoff run signoff/giasr.toml` runs every bench at its corners and judges it against the limits; `signoff run signoff/bgr_core.toml` checks the drawn core (DRC, LVS, extraction and its own row). `signoff sim signoff/giasr.toml BENCH --corner tt` runs one bench while you work. `.ci/run` does what CI does: it installs what the scripts import, checks the tools, builds everything from source, runs `make test` and signs off both configurations at once.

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
| `tests/` | pytest cases, the Icarus test of the sequencer and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the crossing runs, the layout picture and a short note on each design failure met (`doc/failures/`) |
