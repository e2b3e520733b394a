Giasr ptat_ref start-up from a 100 us supply ramp

* supply ramp through the package and board resistance
Vsupply vdd_source 0 pwl(0 0 100u {vdd})
Rsupply vdd_source VDD 10
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref

* core bias diode and mirror gate of bgr_core, current read by Vcore
Vcore VDD core_top 0
XMcore ib_core ib_core core_top core_top sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore_gate VDD ib_core VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=80 nf=80 ad=11.6 as=11.6 pd=103.2 ps=103.2 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 mult=1 m=1

* oscillator and reset diodes, the fast diode held on
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear gmin=1e-15
.save i(vcore)

.control
* start from all nodes at 0 V, because the operating point at 0 V supply is singular at ss
tran 0.5u 2m 0 2u uic

* find the last time ib_core leaves the 10 % band around its value at 2 ms
let icore = i(vcore)
let ifinal = icore[length(icore) - 1]
let outside = abs(icore - ifinal) - 0.1 * abs(ifinal)
meas tran t_last when outside=0 cross=last
let t_start_us = t_last * 1e6
let icore_na = ifinal * 1e9
echo "t_start_us = $&t_start_us"
echo "icore_na = $&icore_na"
.endc
.end
