Giasr supply gate threshold

* Supply up, then a slow fall through the threshold, a faster one to below the
* lowest por trip, and back. en and trg stay high from before the fall, as in a refresh
* during a dip.
.param low_v=1.15
vsupply vsrc 0 pwl(0 0 100u {vdd} 700u {vdd} 1100u 1.4 1150u {low_v} 1200u {low_v} 1300u {vdd})
rsupply vsrc vdd 10
ven en_source 0 pwl(0 0 600u 0 600.01u {vdd})
ren en_source en 1k
vtrg trg_source 0 pwl(0 0 650u 0 650.01u {vdd})
rtrg trg_source trg 1k

* bias reference with the core's stack of four diode units and the other consumers
xbias vdd 0 ib_osc ib_fast ib_core ib_por ptat_ref
XMcore0 core_1 ib_core vdd vdd sky130_fd_pr__pfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMcore1 core_2 ib_core core_1 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMcore2 core_3 ib_core core_2 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMcore3 ib_core ib_core core_3 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfast ib_fast ib_fast vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMpor ib_por ib_por vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* gate on its own supply branch, so that its current can be read
vgate vdd vdd_gate 0
xgate vdd_gate 0 ib_core en trg vbg vref trg_held latch_out supply_gate

* Core output steady at held_v through the divider's output resistance
.param held_v=1.2
vcore vbg_source 0 {held_v}
rcore vbg_source vbg 130k
cw_vbg vbg 0 15f

* Held VREF on 10 pF of MIM and the 2 pF load, starting at held_v
XChold vref 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=100 MF=1 m=1
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=8 m=8
.ic v(vref)={held_v}

* the hold switch as the load of trg_held, across its own hold capacitor
xhold vdd 0 trg_held switched switched hold_switch
cw_held trg_held 0 20f

.option method=gear reltol=1e-4 trtol=1 klu gmin=1e-15
.save v(vdd) v(vref) v(trg_held) v(latch_out) i(vgate)

.control
tran 0.1u 1400u 0 1u

* Read the supply where trg_held falls, check that it stays low down to the
* bottom of the fall, and that it stays low after the supply returns, until
* en falls.
let half = 0.5 * vecmax(v(vdd))
meas tran pass_s when v(trg_held)=$&half rise=1
meas tran block_s when v(trg_held)=0.7 fall=1
meas tran vdd_at_block find v(vdd) at=block_s
let threshold_v = vdd_at_block
let open_from = block_s + 2u
meas tran open_max max v(trg_held) from=$&open_from to=1300u
meas tran held_max max v(trg_held) from=1310u to=1400u
let pass_delay_us = (pass_s - 650u) * 1e6
let opened = open_max lt 0.3
let latched = held_max lt 0.3

* Check that latched stays low until the gate blocks and high from then on,
* read as a share of the supply, which falls to 1.15 V in the dip
let latched_share = v(latch_out) / v(vdd)
let quiet_to = block_s - 2u
meas tran quiet_max max latched_share from=550u to=$&quiet_to
meas tran report_min min latched_share from=$&open_from to=1400u
let reported = (quiet_max lt 0.3) * (report_min gt 0.7)

* VREF step from the comparator waking, and the gate's own current
meas tran vref_before find v(vref) at=590u
meas tran vref_awake find v(vref) at=645u
let vref_step_mv = (vref_awake - vref_before) * 1000
meas tran asleep_a avg i(vgate) from=550u to=595u
meas tran awake_a avg i(vgate) from=620u to=645u
let sleep_pa = asleep_a * 1e12
let awake_na = awake_a * 1e9

echo "threshold_v = $&threshold_v"
echo "pass_delay_us = $&pass_delay_us"
echo "opened = $&opened"
echo "latched = $&latched"
echo "reported = $&reported"
echo "vref_step_mv = $&vref_step_mv"
echo "sleep_pa = $&sleep_pa"
echo "awake_na = $&awake_na"
.endc
.end
