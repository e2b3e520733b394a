Giasr refresh and its repeat with VREF held high, through the supply gate

* Supply up and settled, through the package and board resistance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10

* Sequencer timing on 10 us awake ticks: a refresh, one sleep tick of 200 us
* and the repeat of a blocked refresh
Venable en_source 0 pwl(0 0 5u 0 5.002u {vdd} 75u {vdd} 75.002u 0
+ 275u 0 275.002u {vdd} 345u {vdd} 345.002u 0)
Renable en_source en 1k
Vtrigger trg_source 0 pwl(0 0 55u 0 55.002u {vdd} 65u {vdd} 65.002u 0
+ 325u 0 325.002u {vdd} 335u {vdd} 335.002u 0)
Rtrigger trg_source trg 1k

* Blocks wired as in giasr_top
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xpor VDD 0 ib_por rst_n por
Xcore VDD 0 en ib_core vout vout vbg 0 0 0 0 0 0 bgr_core
Xgate VDD 0 ib_core en trg vbg VREF trg_held latched supply_gate
Xhold VDD 0 trg_held vbg VREF hold_switch

* Wire loads of giasr_top
cw_en en 0 20f
cw_trg trg 0 10f
cw_held trg_held 0 20f
cw_latched latched 0 10f
cw_rst rst_n 0 5f
cw_vbg vbg 0 15f

* Oscillator bias outputs into diodes
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Retention regulator and brown-out comparator gates, 2 pF
XMload 0 VREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* VREF held high before the first refresh, whose predecessor was not blocked
.ic v(VREF)={held_v} v(Xgate.retry)=0

* gmin at 1e-15, because the default 1e-12 S drains the held node
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15 klu
.save v(VREF) v(vbg) v(en) v(trg) v(trg_held) v(latched) v(VDD)

.control
tran 0.1u 370u 0 0.2u

* Check the timing that the sources drove
meas tran en_rise when v(en)=0.85 rise=2
meas tran trg_rise when v(trg)=0.85 rise=2
let wake_us = (trg_rise - en_rise) * 1e6

* Both refreshes, the first of which the gate may block
meas tran first_held max v(trg_held) from=56u to=64u
meas tran second_held max v(trg_held) from=326u to=334u
meas tran vbg_core_v find v(vbg) at=324u
meas tran vref_v find v(VREF) at=365u
let half = 0.5 * v(VDD)[length(time) - 1]
let first_taken = first_held gt half
let second_taken = second_held gt half
let sample_error_mv = (vref_v - vbg_core_v) * 1000

echo "wake_us = $&wake_us"
echo "first_taken = $&first_taken"
echo "second_taken = $&second_taken"
echo "sample_error_mv = $&sample_error_mv"
.endc
.end
