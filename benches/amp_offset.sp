Giasr bgr_core amplifier offset

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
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

* The amplifier is not a cell of its own, so its offset is read across its
* inputs (va, vb) in the closed core. The figure also holds the output level
* over the open-loop gain, about 1.1 mV at tt, so nearly every sample reads
* positive. Its spread is the mismatch offset.

* Start from the powered-up state
.include benches/core_state.inc

.control
alterparam state_temp = $temp
reset

* Solve by Newton from the nodesets alone
* The reset restores the stepping counts, so optran must follow it.
optran 1 0 0 0 0 0
op

* Stop on a failed operating point, because no fallback may replace it
set op_done = 0
if length(v(vref)) > 0
  set op_done = 1
end
if $op_done = 0
  echo "Error: no operating point from the powered-up state; gmin stepping, source stepping and the transient op are off"
  quit 1
end

let vos_mv = (v(xdut.va) - v(xdut.vb)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
