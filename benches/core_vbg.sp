Giasr bgr_core alone, operating point

* Supply and enable
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source VDD 10
Venable en_source 0 {vdd}
Renable en_source en 1k

* Sink ib_core as the bias reference does at tt and 27 C (26 nA)
* The bias reference has no layout, so the core's own sign-off biases it ideally.
Ibias ib_core 0 26n

* Core, with out closed onto fb as in the top level
Xdut VDD 0 en ib_core out out vbg 0 0 0 0 0 0 bgr_core

* Start from the powered-up state
.include benches/core_alone_state.inc

.control
alterparam state_temp = $temp
reset

* Solve by Newton from the nodesets alone
* The reset restores the stepping counts, so optran must follow it.
optran 1 0 0 0 0 0
op

* Stop on a failed operating point, because no fallback may replace it
set op_done = 0
if length(v(vbg)) > 0
  set op_done = 1
end
if $op_done = 0
  echo "Error: no operating point from the powered-up state; gmin stepping, source stepping and the transient op are off"
  quit 1
end

let vbg_v = v(vbg)
let icore_ua = -i(vsupply) * 1e6
echo "vbg_v = $&vbg_v"
echo "icore_ua = $&icore_ua"
.endc
.end
