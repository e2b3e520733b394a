Giasr model: core output against the trim code

* Supply, en, trg and the six trim pins, each set by a parameter
.param bit0 = 0 bit1 = 0 bit2 = 0 bit3 = 0 bit4 = 0 bit5 = 0
Vsupply VDD 0 {vdd}
Venable en_source 0 {vdd}
Renable en_source en 1k
Vtrigger trg_source 0 {vdd}
Rtrigger trg_source trg 1k
Vtrim0 trim0 0 {bit0 * vdd}
Vtrim1 trim1 0 {bit1 * vdd}
Vtrim2 trim2 0 {bit2 * vdd}
Vtrim3 trim3 0 {bit3 * vdd}
Vtrim4 trim4 0 {bit4 * vdd}
Vtrim5 trim5 0 {bit5 * vdd}

* Bias, core, supply gate, hold switch and load as in giasr_top, with the
* switch driven by trg so that the nodesets of the hold node apply
Xbias VDD 0 ib_osc ib_fast ib_core ib_por ptat_ref
Xdut VDD 0 en ib_core out out vbg trim0 trim1 trim2 trim3 trim4 trim5 bgr_core
Xgate VDD 0 ib_core en trg vbg vref trg_held latched supply_gate
Xhold VDD 0 trg vbg vref hold_switch
Cw_held trg_held 0 20f
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Loads on the unused bias outputs
XMosc ib_osc ib_osc VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option gmin=1e-15

* Start from the powered-up state of the corner's process at code 0
.include benches/core_state.inc
.include benches/gate_state.inc

.control
foreach code @CODES@
  * Split the code into its bits, two's complement with trim5 the sign
  let word = $code
  if word < 0
    let word = word + 64
  end
  let rest = word
  let b0 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b1 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b2 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b3 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b4 = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let b5 = rest - 2 * floor(rest / 2)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  alterparam state_temp = @TEMPERATURE@
  alterparam state_ss = @STATE_SS@
  alterparam state_ff = @STATE_FF@
  reset
  option temp = @TEMPERATURE@

  * Solve by Newton from the nodesets alone, as the awake deck does
  optran 1 0 0 0 0 0
  op
  set op_done = 0
  if length(v(vbg)) > 0
    set op_done = 1
  end
  if $op_done = 0
    echo "Error: no operating point at code $code"
    quit 1
  end
  let vbg_v = v(vbg)
  echo "trim code=$code vbg=$&vbg_v"
  destroy all
end
.endc
.end
