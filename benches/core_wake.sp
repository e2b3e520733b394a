Giasr bgr_core wake from sleep

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Vcore VDD vdd_core 0
Venable en_source 0 pwl(0 0 5u 0 5.002u {vdd})
Renable en_source en 1k
Vtrigger trg_source 0 0
Rtrigger trg_source trg 1k

* Bias, core, open hold switch and load
Xbias VDD 0 ib_osc ib_fast ib_bias ib_por ptat_ref
Vbias_sense ib_core ib_bias 0
Xdut vdd_core 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
save vbg i(vcore) i(vbias_sense)
* gmin at 1e-15: the default 1e-12 S puts picoamperes on every junction, against
* the sub-nanoampere currents and held nodes that this bench reads
.option gmin=1e-15
tran 20n 80u 0 50n

* Take the final value from the last 5 us
meas tran vbg_final_v avg v(vbg) from=75u to=80u
let error = abs(v(vbg) - vbg_final_v)
meas tran t_last when error=0.5m cross=last
let t_settle_us = (t_last - 5u) * 1e6
echo "t_settle_us = $&t_settle_us"
echo "vbg_final_v = $&vbg_final_v"

* Read the supply current asleep and awake
meas tran sleep_a avg i(vcore) from=1u to=4.9u
meas tran bias_a avg i(vbias_sense) from=1u to=4.9u
meas tran awake_a avg i(vcore) from=60u to=80u
let ib_core_na = bias_a * 1e9
let icore_sleep_na = (sleep_a - bias_a) * 1e9
let icore_awake_ua = awake_a * 1e6
echo "ib_core_na = $&ib_core_na"
echo "icore_sleep_na = $&icore_sleep_na"
echo "icore_awake_ua = $&icore_awake_ua"
.endc
.end
