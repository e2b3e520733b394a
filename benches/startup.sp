Giasr power-up from a 100 us supply ramp
.include ../spice/giasr_top.spice

* supply ramp through the package and board resistance
vsupply vsrc 0 pwl(0 0 100u {vdd})
rsupply vsrc vdd 10
xdut vdd 0 vref giasr_top

* retention regulator and brown-out comparator gates, 2 pF
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Keep trtol at 1 and the step at 0.2 us or less: with coarser steps the
* sequencer's flip-flops lose their state across the oscillator's edges.
.option method=gear reltol=1e-4 trtol=1 klu
.save v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 4m 0 0.2u uic
wrdata startup.txt v(vref) v(xdut.vbg) v(xdut.clk) v(xdut.en) v(xdut.trg) v(vdd)
.endc
.end
