Giasr supply dip before an ordinary sample, through the supply gate

* The supply falls with a 10 us edge to vlow, stays there from lead us before
* trg until en falls, and returns
.param lead_us = {lead}
.param dip_low_start = {(385 - lead_us) * 1e-6}
Vsupply vdd_source 0 pwl(0 {vdd} {dip_low_start - 10e-6} {vdd} {dip_low_start} {vlow}
+ 405u {vlow} 415u {vdd})
Rsupply vdd_source VDD 10

* Sequencer timing on 10 us awake ticks: the power-up sample, 200 us of sleep
* and an ordinary refresh. en and trg follow the supply, as the cells' outputs do.
Benable en_drive 0 v = {v(VDD) * v(en_logic)}
Venable en_logic 0 pwl(0 0 5u 0 5.002u 1 145u 1 145.002u 0 335u 0 335.002u 1 405u 1 405.002u 0)
Renable en_drive en 1k
Btrigger trg_drive 0 v = {v(VDD) * v(trg_logic)}
Vtrigger trg_logic 0 pwl(0 0 55u 0 55.002u 1 135u 1 135.002u 0 385u 0 385.002u 1 395u 1 395.002u 0)
Rtrigger trg_drive trg 1k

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

* Empty the hold node before the power-up sample
.ic v(VREF)=0

* gmin at 1e-15, because the default 1e-12 S drains the held node
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15 klu
.save v(VREF) v(vbg) v(trg_held) v(latched) v(VDD)

.control
tran 0.1u 440u 0 0.2u

* Check that the dip reached its level before trg rose
meas tran vdd_at_trg find v(VDD) at=386u
meas tran vref_before_v find v(VREF) at=330u

* Ordinary sample, taken or kept out
meas tran dip_held max v(trg_held) from=386u to=394u
meas tran vref_after_v find v(VREF) at=435u
let dip_error_mv = (vref_after_v - vref_before_v) * 1000
let dip_taken = dip_held gt 0.5 * vdd_at_trg

echo "dip_taken = $&dip_taken"
echo "dip_error_mv = $&dip_error_mv"
.endc
.end
