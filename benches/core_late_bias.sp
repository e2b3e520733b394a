Giasr bgr_core with a late bias current

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 0
Rtrigger trg_source trg 1k

* Power the bias reference 400 us after en
Vbias_source bias_source 0 pwl(0 0 400u 0 410u {vdd})
Rbias_source bias_source vdd_bias 10

* Bias, core, open hold switch and load
Xbias vdd_bias 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
save vbg
* gmin at 1e-15: the default 1e-12 S puts picoamperes on every junction, against
* the sub-nanoampere currents and held nodes that this bench reads
.option gmin=1e-15
tran 100n 800u 0 200n
meas tran vbg_before_v find v(vbg) at=395u
meas tran vbg_v find v(vbg) at=800u
echo "vbg_v = $&vbg_v"
echo "vbg_before_v = $&vbg_before_v"
.endc
.end
