Giasr por supply trip

* supply up, settle, then a slow fall and rise through the trip
vsupply vsrc 0 pwl(0 0 100u {vdd} 1.2m {vdd} 3.2m 1.0 3.4m 1.0 5.4m {vdd})
rsupply vsrc vdd 10

* bias reference and power-on reset, loaded by the sequencer's two reset pins
xbias vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
xpor vdd 0 ib_por rst_n por
cw_rst rst_n 0 10f

* other bias outputs into their consumer diodes
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear gmin=1e-15
.save v(vdd) v(rst_n)

.control
tran 0.5u 5.4m 0 1u uic

* read the supply at the reset edges
let half = v(vdd) / 2
meas tran t_release when v(rst_n)=0.85 rise=1
meas tran t_trip when v(rst_n)=0.85 fall=1 from=1.2m
meas tran t_return when v(rst_n)=0.85 rise=1 from=3.2m
meas tran trip_v find v(vdd) at=t_trip
meas tran return_v find v(vdd) at=t_return
let hysteresis_mv = (return_v - trip_v) * 1000
let release_us = t_release * 1e6
echo "trip_v = $&trip_v"
echo "return_v = $&return_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "release_us = $&release_us"
.endc
.end
