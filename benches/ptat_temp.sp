Giasr ptat_ref outputs at 0 C and 70 C

* supply ramp through the package and board resistance
Vsupply vdd_source 0 pwl(0 0 100u {vdd})
Rsupply vdd_source VDD 10
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref

* consumer diodes, each output current read by a 0 V source
Vosc VDD osc_top 0
XMosc ib_osc ib_osc osc_top osc_top sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vfast VDD fast_top 0
XMfast ib_fast ib_fast fast_top fast_top sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vcore VDD core_top 0
XMcore ib_core ib_core core_top core_top sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMcore_gate VDD ib_core VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=80 nf=80 ad=11.6 as=11.6 pd=103.2 ps=103.2 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 mult=1 m=1
Vpor VDD por_top 0
XMpor ib_por ib_por por_top por_top sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Keep gmin at 1e-15, so that the default's picoamperes stay out of the
* floor current of about 0.5 nA
.option method=gear gmin=1e-15
.save i(vosc) i(vfast) i(vcore) i(vpor)

* Start up from 0 V at each temperature, because the operating point
* solver finds the reference's zero-current state
.control

* cold
option temp=0
tran 1u 1.5m 0 5u uic
meas tran osc_a avg i(vosc) from=1.4m to=1.5m
meas tran fast_a avg i(vfast) from=1.4m to=1.5m
meas tran core_a avg i(vcore) from=1.4m to=1.5m
meas tran por_a avg i(vpor) from=1.4m to=1.5m
let ib_osc_cold_na = osc_a * 1e9
let ib_fast_cold_na = fast_a * 1e9
let ib_core_cold_na = core_a * 1e9
let ib_por_cold_na = por_a * 1e9
set osc_cold = "$&ib_osc_cold_na"
echo "ib_osc_cold_na = $&ib_osc_cold_na"
echo "ib_fast_cold_na = $&ib_fast_cold_na"
echo "ib_core_cold_na = $&ib_core_cold_na"
echo "ib_por_cold_na = $&ib_por_cold_na"

* hot
option temp=70
tran 1u 1.5m 0 5u uic
meas tran osc_a avg i(vosc) from=1.4m to=1.5m
meas tran fast_a avg i(vfast) from=1.4m to=1.5m
meas tran core_a avg i(vcore) from=1.4m to=1.5m
meas tran por_a avg i(vpor) from=1.4m to=1.5m
let ib_osc_hot_na = osc_a * 1e9
let ib_fast_hot_na = fast_a * 1e9
let ib_core_hot_na = core_a * 1e9
let ib_por_hot_na = por_a * 1e9
echo "ib_osc_hot_na = $&ib_osc_hot_na"
echo "ib_fast_hot_na = $&ib_fast_hot_na"
echo "ib_core_hot_na = $&ib_core_hot_na"
echo "ib_por_hot_na = $&ib_por_hot_na"

* floor current at 70 C over its value at 0 C
let osc_ratio = ib_osc_hot_na / $osc_cold
echo "osc_ratio = $&osc_ratio"
.endc
.end
