Giasr bgr_core VREF at every trim code

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
Rtrigger trg_source trg 1k

* Trim code
.param code=0
.include benches/trim_code.inc

* Bias, core, hold switch and load
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg trim0 trim1 trim2 trim3 trim4 trim5 bgr_core
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Start from the powered-up state
.include benches/core_state.inc

.control
save vref

* Collect the codes in a plot of their own
setplot new
set table = $curplot
let code = vector(64) - 32
let vref_v = vector(64)
let index = 0

* Solve each code by Newton from the powered-up state at the trim point, 27 C
* and 1.8 V, whatever the corner's own supply and temperature
while index < 64
  let value = index - 32
  alterparam vdd = 1.8
  alterparam state_temp = 27
  alterparam code = $&value
  reset
  option temp = 27
  optran 1 0 0 0 0 0
  op
  if length(v(vref)) <> 1
    echo "Error: no operating point from the powered-up state at code $&value"
    quit 1
  end
  set point_plot = $curplot
  setplot $table
  let vref_v[index] = {$point_plot}.v(vref)
  let index = index + 1
  destroy $point_plot
end

* Keep the table for the step measurement and the datasheet
setplot $table
set wr_singlescale
set wr_vecnames
wrdata trim_steps.txt vref_v
.endc
.end
