Giasr model: sample step, hold capacitance and sample settling

* Supply and the sequencer's en and trg
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 pwl(0 {vdd} 8u {vdd} 8.002u 0 24u 0 24.002u {vdd})
Renable en_source en 1k
Vtrigger trg_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 45u 0 45.002u {vdd})
Rtrigger trg_source trg 1k

* Bias, core, supply gate, hold switch and load as in giasr_top, with the
* switch driven by trg so that the nodesets of the hold node apply
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xgate VDD 0 ib_core en trg vbg vref trg_held latched supply_gate
Cw_held trg_held 0 20f
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8
Cw_trg trg 0 20f
Cw_vbg vbg 0 15f

* Test charge of 0.5 pC onto the open hold node
Itest 0 vref pwl(0 0 16u 0 16.01u 100n 21u 100n 21.01u 0)

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear reltol=1e-5 trtol=1 gmin=1e-15
.save v(vref) v(vbg)

* Start from the powered-up state
.include benches/core_state.inc
.include benches/gate_state.inc

.control
foreach temperature 0 27 70
  alterparam state_temp = $temperature
  reset
  option temp = $temperature
  optran 1 0 0 0 0 0
  tran 10n 50u 0 20n
  set tran_done = 0
  if length(v(vref)) > 0
    set tran_done = 1
  end
  if $tran_done = 0
    echo "Error: no transient at $temperature C"
    quit 1
  end

  * Step when trg falls, and after en falls too
  meas tran core_v find v(vbg) at=1.9u
  meas tran trg_step_v find v(vref) at=7.9u
  meas tran held_v find v(vref) at=14u
  let trg_step_uv = (trg_step_v - core_v) * 1e6
  let step_uv = (held_v - core_v) * 1e6

  * Hold capacitance from the test charge
  meas tran before_v find v(vref) at=15.9u
  meas tran after_v find v(vref) at=21.1u
  let ch_pf = 0.5 / (after_v - before_v)

  * Settling of the closed switch toward the woken core
  meas tran early_v find v(vref) at=46u
  meas tran late_v find v(vref) at=47u
  meas tran woken_v find v(vbg) at=44.9u
  let tau_us = 1 / ln((early_v - woken_v) / (late_v - woken_v))
  echo "step temp=$temperature vbg=$&core_v trg_step_uv=$&trg_step_uv step_uv=$&step_uv ch_pf=$&ch_pf tau_us=$&tau_us"
  destroy all
end
.endc
.end
