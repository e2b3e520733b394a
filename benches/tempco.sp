Giasr bgr_core temperature coefficient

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

* Start from the powered-up state at 0 C, where the sweep begins
.include benches/core_state.inc

.control
save vref

* Collect the sweep in a plot of its own
setplot new
set sweep = $curplot
let temp-sweep = vector(36) * 2
let vref = vector(36)
let index = 0

* Solve each temperature by Newton from the powered-up state there, because a
* continued .dc sweep drifted by up to 0.9 mV from that state and snapped back.
* The reset restores the stepping counts, so optran must follow it.
foreach temperature 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40 42 44 46 48 50 52 54 56 58 60 62 64 66 68 70
  alterparam state_temp = $temperature
  reset
  option temp = $temperature
  optran 1 0 0 0 0 0
  op
  if length(v(vref)) <> 1
    echo "Error: no operating point from the powered-up state at $temperature C"
    quit 1
  end
  set point_plot = $curplot
  setplot $sweep
  let vref[index] = {$point_plot}.v(vref)
  let index = index + 1
  destroy $point_plot
end

* Keep the sweep for the box method
setplot $sweep
set wr_singlescale
set wr_vecnames
wrdata tempco.txt v(vref)
.endc
.end
