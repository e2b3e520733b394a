Giasr bgr_core sampling onto an empty hold node

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 pwl(0 0 5u 0 5.002u {vdd})
Renable en_source en 1k
* Sample 30 us after en for 48 us, the shortest wake and power-up trg that
* the awake tick of at least 6 us allows at any corner
Vtrigger trg_source 0 pwl(0 0 35u 0 35.002u {vdd} 83u {vdd} 83.002u 0)
Rtrigger trg_source trg 1k

* Bias, core, hold switch and load
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Empty the hold node before the power-up sample
.ic v(vref)=0

.control
save vbg vref out
* gmin at 1e-15: the default 1e-12 S puts picoamperes on every junction, against
* the sub-nanoampere currents and held nodes that this bench reads
.option gmin=1e-15
tran 20n 120u 0 50n

* Compare the held value with the settled core
meas tran vref_held_v find v(vref) at=118u
meas tran vbg_settled_v find v(vbg) at=118u
meas tran vbg_min_v min v(vbg) from=35u to=83u
let vref_err_mv = (vref_held_v - vbg_settled_v) * 1000
echo "vref_err_mv = $&vref_err_mv"
echo "vbg_min_v = $&vbg_min_v"
.endc
.end
