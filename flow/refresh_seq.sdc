# Refresh sequencer constraints

# Clock from relax_osc
# The clock is timed at 5 us, a sixth below the 6 us floor of the awake tick
# (ff, 70 C), because that floor was simulated on the nominal oscillator only.
set period 5000
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.402 [get_ports clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reset from por
# rst_n is asserted asynchronously and released through the sequencer's own
# synchroniser, so removal is not checked and recovery is only bounded.
# The 2 ns bound keeps the net short and direct. por ends in an inverter of
# about inv_1's size, whose input edge is taken at the Liberty's 1.5 ns limit.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y -input_transition_rise 1.5 -input_transition_fall 1.5 [get_ports rst_n]
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 2 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Latch report from supply_gate
# latched is timed as an input launched by the edge before the one that reads
# it, because the sequencer reads it only on the edge that drops en, a tick
# after the gate can last set it, and the gate clears it only after en falls.
# Its driver is an inverter of L = 0.5 um, slower than inv_1, so its edge is
# taken at the Liberty's 1.5 ns limit.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y -input_transition_rise 1.5 -input_transition_fall 1.5 [get_ports latched]
set_input_delay -max 100 -clock clk [get_ports latched]
set_input_delay -min 0 -clock clk [get_ports latched]

# Loads of the analog blocks
# Each is the gate capacitance that the output drives in the blocks plus its
# wire in giasr_top, rounded up (en about 72 fF, fast 35 fF, trg 18 fF).
set_load 0.080 [get_ports en]
set_load 0.040 [get_ports fast]
set_load 0.020 [get_ports trg]

# Output budgets
# fast sets the oscillator's charge current for the tick that the edge starts,
# so it must settle within 50 ns, under 1 % of the shortest tick.
set_output_delay -max [expr {$period - 50}] -clock clk [get_ports fast]

# en starts the core's wake and trg the sample, both judged in whole ticks, so
# 100 ns is ample.
set_output_delay -max [expr {$period - 100}] -clock clk [get_ports {en trg}]

# No analog block samples on clk, so the hold side is left at 0
set_output_delay -min 0 -clock clk [get_ports {en trg fast}]
