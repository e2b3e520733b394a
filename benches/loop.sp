Giasr bgr_core loop gain

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
Rtrigger trg_source trg 1k

* Bias, core, hold switch and load
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out fb vbg 0 0 0 0 0 0 bgr_core
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Break the loop between out and fb with a voltage and a current probe
Vprobe fb out 0 ac 1
Iprobe 0 fb 0 ac 0

* Start from the powered-up state
.include benches/core_state.inc

.control
save out fb vprobe#branch
alterparam state_temp = $temp
reset

* Solve by Newton from the nodesets alone
* The reset restores the stepping counts, so optran must follow it.
optran 1 0 0 0 0 0
op

* Stop on a failed operating point, because no fallback may replace it
set op_done = 0
if length(v(out)) > 0
  set op_done = 1
end
if $op_done = 0
  echo "Error: no operating point from the powered-up state; gmin stepping, source stepping and the transient op are off"
  quit 1
end

* Inject a series voltage
ac dec 40 10 100meg
let tv = -v(out) / v(fb)

* Inject a shunt current
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 100meg
let ti = ac2.vprobe#branch / (1 - ac2.vprobe#branch)

* Combine both returns by Middlebrook's formula
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = gain_db[0]
echo "pm_deg = $&pm_deg"
let ugf_khz = ugf_hz / 1000
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
