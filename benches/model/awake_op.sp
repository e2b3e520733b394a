Giasr model: core output and bias currents with en high

* Supply, en and trg
Vsupply VDD 0 {vdd}
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
Rtrigger trg_source trg 1k

* Bias, core, supply gate, hold switch, replica and load as in giasr_top, with
* the switch driven by trg so that the nodesets of the hold node apply
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xgate VDD 0 ib_core en trg vbg vref trg_held latched supply_gate
Xhold VDD 0 trg vbg vref hold_switch
Cw_held trg_held 0 20f
Xreplica VDD 0 ileak leak_replica
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Input diodes of relax_osc and por, the oscillator's currents read by 0 V sources
Vosc_sense VDD osc_top 0
XMosc ib_osc ib_osc osc_top osc_top sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vfast_sense VDD fast_top 0
XMfast ib_fast ib_fast fast_top fast_top sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vleak_sense VDD leak_top 0
XMleak ileak ileak leak_top leak_top sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Keep gmin below the replica's picoamperes when cold
.option gmin=1e-15

* Start from the powered-up state of the corner's process, which the state
* file would otherwise choose by the supply
.include benches/core_state.inc
.include benches/gate_state.inc

.control
foreach temperature 0 27 70
  foreach supply @SUPPLIES@
    alterparam vdd = $supply
    alterparam state_temp = $temperature
    alterparam state_ss = @STATE_SS@
    alterparam state_ff = @STATE_FF@
    reset
    option temp = $temperature

    * Solve by Newton from the nodesets alone, because a fallback can land
    * on a state that the circuit never reaches
    optran 1 0 0 0 0 0
    op
    set op_done = 0
    if length(v(vbg)) > 0
      set op_done = 1
    end
    if $op_done = 0
      echo "Error: no operating point at $temperature C and $supply V"
      quit 1
    end

    * Print the point
    let vbg_v = v(vbg)
    let ib_fast_a = i(vfast_sense)
    let ib_osc_a = i(vosc_sense)
    let ileak_a = i(vleak_sense)
    echo "awake temp=$temperature vdd=$supply vbg=$&vbg_v ib_fast=$&ib_fast_a ib_osc=$&ib_osc_a ileak=$&ileak_a"
    destroy all
  end
end
.endc
.end
