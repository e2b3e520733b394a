Giasr bgr_core one-point trim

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

* Keep the search in a plot of its own
setplot new
set search = $curplot
let target = 1.2
let found = -32
let weight = 32
let trial = 0
let best = 0
let best_error = 1
let worst_error = 0
let reading = 0

* Find the code nearest the target at 27 C and 1.8 V by successive
* approximation, one bit at a time from trim5
while weight >= 1
  let trial = found + weight
  alterparam vdd = 1.8
  alterparam state_temp = 27
  alterparam code = $&trial
  reset
  option temp = 27
  optran 1 0 0 0 0 0
  op
  if length(v(vref)) <> 1
    echo "Error: no operating point from the powered-up state at code $&trial"
    quit 1
  end
  set point_plot = $curplot
  setplot $search
  let reading = {$point_plot}.v(vref)
  destroy $point_plot
  echo "search: code $&trial gives $&reading V"
  if reading le target
    let found = trial
  end
  let weight = weight / 2
end

* Compare the found code with its neighbours and keep the nearest
foreach offset -1 0 1
  let trial = found + $offset
  if trial ge -32
    if trial le 31
      alterparam vdd = 1.8
      alterparam state_temp = 27
      alterparam code = $&trial
      reset
      option temp = 27
      optran 1 0 0 0 0 0
      op
      if length(v(vref)) <> 1
        echo "Error: no operating point from the powered-up state at code $&trial"
        quit 1
      end
      set point_plot = $curplot
      setplot $search
      let reading = {$point_plot}.v(vref)
      destroy $point_plot
      echo "compare: code $&trial gives $&reading V"
      if abs(reading - target) lt best_error
        let best = trial
        let best_error = abs(reading - target)
      end
    end
  end
end

* Read VREF with that code over temperature and supply, 1.8 V first. Newton
* from the stored state failed for some ss samples at 1.9 V, so these points
* may step gmin, and each must then lie within 10 mV of the 1.8 V reading to
* rule out a wrong state.
let centre = 0
foreach temperature 0 27 70
  foreach supply 1.8 1.7 1.9
    alterparam vdd = $supply
    alterparam state_temp = $temperature
    alterparam code = $&best
    reset
    option temp = $temperature
    optran 1 1 0 0 0 0
    op
    if length(v(vref)) <> 1
      echo "Error: no operating point from the powered-up state at $temperature C and $supply V"
      quit 1
    end
    set point_plot = $curplot
    setplot $search
    let reading = {$point_plot}.v(vref)
    destroy $point_plot
    echo "trimmed: $temperature C, $supply V gives $&reading V"
    if $supply eq 1.8
      let centre = reading
    end
    if abs(reading - centre) gt 0.01
      echo "Error: VREF at $temperature C and $supply V lies $&reading V, over 10 mV from the 1.8 V reading"
      quit 1
    end
    if abs(reading - target) gt worst_error
      let worst_error = abs(reading - target)
    end
  end
end
let trimmed_error_mv = worst_error * 1000
echo "code = $&best"
echo "trimmed_error_mv = $&trimmed_error_mv"
.endc
.end
