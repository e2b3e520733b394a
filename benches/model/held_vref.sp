Giasr model: held VREF through one refresh, on transistors

* Supply and the sequencer's en and trg. The run starts awake, from the
* powered-up state with the switch closed, and takes an earlier sample. It
* sleeps until 100 us. Then en rises, trg rises 5 awake ticks later for 1 tick,
* and en falls 1 tick after trg.
.param tick = @AWAKE_TICK@
.param early_fall = 1u
.param sleep_start = 2u
.param en_rise = 100u
.param trg_rise = {en_rise + 5 * tick}
.param trg_fall = {trg_rise + tick}
.param en_fall = {trg_fall + tick}
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 pwl(0 {vdd} {sleep_start} {vdd} {sleep_start + 2n} 0 {en_rise} 0 {en_rise + 2n} {vdd}
+ {en_fall} {vdd} {en_fall + 2n} 0)
Renable en_source en 1k
Vtrigger trg_source 0 pwl(0 {vdd} {early_fall} {vdd} {early_fall + 2n} 0 {trg_rise} 0 {trg_rise + 2n} {vdd}
+ {trg_fall} {vdd} {trg_fall + 2n} 0)
Rtrigger trg_source trg 1k

* Bias, core, hold switch and load, with the supply gate on VREF as in
* giasr_top. The switch is driven by trg, as in the sample step deck, and the
* trim pins are tied to VDD or VSS for the code.
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg @TRIM_PINS@ bgr_core
Xgate VDD 0 ib_core en trg vbg vref trg_held latched supply_gate
Cw_held trg_held 0 20f
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8
Cw_trg trg 0 20f
Cw_vbg vbg 0 15f

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Step control of the whole-circuit benches, with gmin as in the hold bench,
* because the default of 1e-12 S drains the hold node by about 2 pA. KLU is
* left out, because with it Newton's method failed at ff and 70 C.
.option method=gear reltol=1e-5 trtol=1 gmin=1e-15

* Start from the powered-up state
.include benches/core_state.inc
.include benches/gate_state.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
alterparam state_temp = @TEMPERATURE@
reset
option temp = @TEMPERATURE@
optran 1 0 0 0 0 0
save v(vref) v(vbg) v(en) v(trg)
tran 0.1u @RUN_END@ 0 0.2u
set tran_done = 0
if length(v(vref)) > 0
  set tran_done = 1
end
if $tran_done = 0
  echo "Error: no transient"
  quit 1
end
wrdata held_vref.txt v(vref) v(vbg) v(en) v(trg)
.endc
.end
