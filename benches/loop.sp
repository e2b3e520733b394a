Giasr bgr_core loop gain

* Supply and logic drive
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
Rtrigger trg_source trg 1k

* Trim code, 0 unless the row sets it
.param code=0
.include benches/trim_code.inc
Vcode code 0 {code}

* Bias, core, hold switch and load
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out fb vbg trim0 trim1 trim2 trim3 trim4 trim5 bgr_core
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
save out fb vprobe#branch code xdut.vb
save xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3 xdut.tap4 xdut.tap5 xdut.tap6 xdut.tap7 xdut.tap8 xdut.tap9 xdut.tap10 xdut.tap11 xdut.tap12 xdut.tap13 xdut.tap14 xdut.tap15 xdut.tap16 xdut.tap17 xdut.tap18 xdut.tap19 xdut.tap20 xdut.tap21 xdut.tap22 xdut.tap23 xdut.tap24 xdut.tap25 xdut.tap26 xdut.tap27 xdut.tap28 xdut.tap29 xdut.tap30 xdut.tap31 xdut.tap32 xdut.tap33 xdut.tap34 xdut.tap35 xdut.tap36 xdut.tap37 xdut.tap38 xdut.tap39 xdut.tap40 xdut.tap41 xdut.tap42 xdut.tap43 xdut.tap44 xdut.tap45 xdut.tap46 xdut.tap47 xdut.tap48 xdut.tap49 xdut.tap50 xdut.tap51 xdut.tap52 xdut.tap53 xdut.tap54 xdut.tap55 xdut.tap56 xdut.tap57 xdut.tap58 xdut.tap59 xdut.tap60 xdut.tap61 xdut.tap62 xdut.tap63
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

* Name the tap that the code selects
let tap_index = v(code) + 32
set tap = xdut.tap$&tap_index

* Inject a series voltage
ac dec 40 10 100meg
let tv = -v(out) / v(fb)

* Find the poles at the input pair's gate: the tap mux alone, from the selected
* tap to vb, and the whole feedback path from fb to vb
let mux_gain = mag(v(xdut.vb) / v($tap))
meas ac mux_pole_hz when mux_gain=0.7071 fall=1
let path_gain = mag(v(xdut.vb) / v(fb))
let path_gain = path_gain / path_gain[0]
meas ac input_pole_hz when path_gain=0.7071 fall=1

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
let mux_pole_ratio = ac1.mux_pole_hz / ugf_hz
let input_pole_ratio = ac1.input_pole_hz / ugf_hz
echo "mux_pole_ratio = $&mux_pole_ratio"
echo "input_pole_ratio = $&input_pole_ratio"
.endc
.end
