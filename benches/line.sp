Giasr line shift of the held reference
* The supply is set here, 1.7 V for the first ordinary refresh and 1.9 V for the
* second, at the corner's process and temperature.

vsupply vsrc 0 pwl(0 0 100u 1.7 2.0m 1.7 2.02m 1.9)
rsupply vsrc vdd 10

* bias, core and hold switch
xbias vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
xcore vdd 0 en ib_core vout vout vbg 0 0 0 0 0 0 bgr_core
xhold vdd 0 trg vbg vref hold_switch

* oscillator and reset inputs on the other bias outputs
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* sequencer outputs: fill the empty node, then one refresh at each supply
ven en_src 0 pwl(0 0 0.8m 0 0.800005m 1.7 0.9m 1.7 0.900005m 0 1.5m 0 1.500005m 1.7 1.563m 1.7 1.563005m 0 2.5m 0 2.500005m 1.9 2.563m 1.9 2.563005m 0)
rven en_src en 1k
vtrg trg_src 0 pwl(0 0 0.81m 0 0.810005m 1.7 0.882m 1.7 0.882005m 0 1.545m 0 1.545005m 1.7 1.554m 1.7 1.554005m 0 2.545m 0 2.545005m 1.9 2.554m 1.9 2.554005m 0)
rvtrg trg_src trg 1k

* retention regulator and brown-out comparator gates, 2 pF
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

.option method=gear reltol=1e-4 trtol=1 gmin=1e-15
.save v(vref) v(trg)

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 2.7m 0 0.5u uic
wrdata line.txt v(vref) v(trg)
.endc
.end
