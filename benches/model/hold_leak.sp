Giasr model: net leakage of the hold node

* Supply, with the switch open and its core side at 0 V, the state that the
* leakage replica copies
Vsupply VDD 0 {vdd}
Vtrigger trg 0 0
Vcore vbg 0 0
Xhold VDD 0 trg vbg vref hold_switch
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8

* Hold the hold node at its held value, the source's current is its net leakage
Vheld vref 0 1.2

* Keep gmin and abstol far below the hold node's leakage, which is about
* 0.03 pA at tt and 27 C, because the defaults add about 2 pA of their own.
.option gmin=1e-18 abstol=1e-17 reltol=1e-5

.control
foreach temperature 0 27 70
  option temp = $temperature
  op
  set op_done = 0
  if length(i(vheld)) > 0
    set op_done = 1
  end
  if $op_done = 0
    echo "Error: no operating point at $temperature C"
    quit 1
  end

  * The source reads a current into the hold node as positive
  let ihold_a = i(vheld)
  echo "leak temp=$temperature ihold=$&ihold_a"
  destroy all
end
.endc
.end
