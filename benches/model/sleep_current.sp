Giasr model: supply current of the blocks as they fall asleep

* Supply, each block's share read by a 0 V source, and the end of a refresh:
* trg falls at 0.5 us and en at 1 us
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Vbias_supply VDD bias_vdd 0
Vcore_supply VDD core_vdd 0
Vgate_supply VDD gate_vdd 0
Vhold_supply VDD hold_vdd 0
Vreplica_supply VDD replica_vdd 0
Venable en_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Renable en_source en 1k
Vtrigger trg_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
Rtrigger trg_source trg 1k

* Bias, core, supply gate, hold switch, replica and load as in giasr_top, with
* the switch driven by trg so that the nodesets of the hold node apply
Xbias bias_vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut core_vdd 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core
Xgate gate_vdd 0 ib_core en trg vbg vref trg_held latched supply_gate
Cw_held trg_held 0 20f
Xhold hold_vdd 0 trg vbg vref hold_switch
Xreplica replica_vdd 0 ileak leak_replica
XMleak ileak ileak VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8
Cw_trg trg 0 20f
Cw_vbg vbg 0 15f

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Leave KLU out, as in the sample step deck
.option method=gear reltol=1e-5 trtol=1 gmin=1e-15
.save i(vbias_supply) i(vcore_supply) i(vgate_supply) i(vhold_supply) i(vreplica_supply)

* Start from the powered-up state
.include benches/core_state.inc
.include benches/gate_state.inc

.control
foreach temperature 0 27 70
  alterparam state_temp = $temperature
  reset
  option temp = $temperature
  optran 1 0 0 0 0 0
  tran 0.1u 1m 0 2u
  set tran_done = 0
  if length(i(vcore_supply)) > 0
    set tran_done = 1
  end
  if $tran_done = 0
    echo "Error: no transient at $temperature C"
    quit 1
  end

  * Settled current from 0.5 ms on, and the charge of its decay before then
  let blocks = i(vbias_supply) + i(vcore_supply) + i(vgate_supply) + i(vhold_supply) + i(vreplica_supply)
  meas tran awake_a avg blocks from=0.1u to=0.45u
  meas tran asleep_a avg blocks from=0.5m to=1m
  meas tran falling_c integ blocks from=1u to=0.5m
  let tail_c = falling_c - asleep_a * (0.5m - 1u)
  echo "sleep temp=$temperature awake=$&awake_a asleep=$&asleep_a tail=$&tail_c"
  destroy all
end
.endc
.end
