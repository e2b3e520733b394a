# Refresh sequencer synthesis
yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

file mkdir build/refresh_seq

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/refresh_seq.sv
hierarchy -check -top refresh_seq
synth -top refresh_seq -flatten

# Map onto the typical library
# Keep abc off the lpflow cells, which are isolation and power-gating cells
# meant for a low-power flow.
dfflibmap -liberty $liberty
abc -dont_use *lpflow* -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Buffer the clock inside the block, so every flop sees one sharp edge
# however slowly the oscillator's output stage drives the route.
setattr -set clkbuf_sink 1 {=sky130_fd_sc_hd__df*/w:CLK}
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A
opt_clean -purge

# Stop on anything left unmapped
check -assert
select -assert-none {t:$*}
tee -o build/refresh_seq/stat.txt stat -liberty $liberty

# Write the gate netlist
write_verilog -noattr -noexpr build/refresh_seq/refresh_seq.v
