* pulse_gate gate netlist, written by gates_to_spice.py from gates_small.v

.subckt pulse_gate VDD VSS clk rst_n a y q
xinv0 a VSS VSS VDD VDD stage_0 sky130_fd_sc_hd__inv_1
xnand0 stage_0 q VSS VSS VDD VDD stage_1 sky130_fd_sc_hd__nand2_1
xflop0 clk stage_1 rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
xtie0 VSS VSS VDD VDD high open_tie0_LO sky130_fd_sc_hd__conb_1
xgate_out high stage_1 a VSS VSS VDD VDD y sky130_fd_sc_hd__a21oi_1
.ends
