Giasr supply gate threshold

* Supply up, then a slow fall through the threshold and back. en and trg stay
* high from before the fall, as in a refresh during a dip.
vsupply vsrc 0 pwl(0 0 100u {vdd} 700u {vdd} 1100u 1.4 1200u 1.4 1300u {vdd})
rsupply vsrc vdd 10
ven en_source 0 pwl(0 0 600u 0 600.01u {vdd})
ren en_source en 1k
vtrg trg_source 0 pwl(0 0 650u 0 650.01u {vdd})
rtrg trg_source trg 1k

* bias reference with the core's bias diode and the other consumers
xbias vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
XMcore ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* Held VREF on 10 pF of MIM and the 2 pF load, starting at 1.2 V
xgate vdd 0 ib_core en trg vref trg_held supply_gate
XChold vref 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=100 MF=1 m=1
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8
.ic v(vref)=1.2

* the hold switch as the load of trg_held, across its own hold capacitor
xhold vdd 0 trg_held switched switched hold_switch
cw_held trg_held 0 20f

.option method=gear reltol=1e-4 trtol=1 klu
.save v(vdd) v(vref) v(trg_held) i(vsupply)

.control
tran 0.1u 1400u 0 1u

* Read the supply where trg_held falls, and check that it stays low after the
* supply returns, until en falls.
let half = 0.5 * vecmax(v(vdd))
meas tran pass_s when v(trg_held)=$&half rise=1
meas tran block_s when v(trg_held)=0.7 fall=1
meas tran threshold_v find v(vdd) at=block_s
meas tran held_max max v(trg_held) from=1310u to=1400u
let pass_delay_us = (pass_s - 650u) * 1e6
let latched = held_max lt 0.3

* VREF step from the comparator waking, and the block's awake current
meas tran vref_before find v(vref) at=590u
meas tran vref_awake find v(vref) at=645u
let vref_step_mv = (vref_awake - vref_before) * 1000
meas tran asleep_a avg i(vsupply) from=550u to=595u
meas tran awake_a avg i(vsupply) from=620u to=645u
let awake_na = (asleep_a - awake_a) * 1e9

echo "threshold_v = $&threshold_v"
echo "pass_delay_us = $&pass_delay_us"
echo "latched = $&latched"
echo "vref_step_mv = $&vref_step_mv"
echo "awake_na = $&awake_na"
.endc
.end
